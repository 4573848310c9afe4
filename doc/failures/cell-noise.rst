Cell noise
==========

The first cell sizes gave 70 uVrms of input-referred noise from one cell over 1 Hz to 10 kHz, mostly
flicker (``gm_dc``, tt).

Cause: small gate area in the PMOS mirror, then in the NMOS mirror and the input NMOS.

Fix: widths and lengths doubled on the PMOS mirror and the main pair, L = 24 um on the NMOS mirror.
One cell now gives 41 uVrms and the whole filter 67.5 uVrms (``noise``, tt, schematic).
