Main pair expansive
===================

The first composite pair (sg13_hv NMOS and PMOS in series, no resistor) had an expansive cubic term
(g3 > 0) at every width, length, current and vtune swept in the ``gm_dc`` testbench (widths 0.25 to 3
times, L 0.5 to 4 um, 0.8 to 1.6 uA, vtune 0.02 to 0.22 V). It turned compressive only near 0.85 V of
composite overdrive, where vcm is about 2.5 V and the headroom fails. The auxiliary pair is expansive
too, so it added distortion instead of cancelling it.

Cause: moderate inversion and body effect in the long hv devices leave too little mobility
degradation to make the pair compressive.

Fix: a 35 kOhm rppd (w=0.5u l=67u) between the NMOS and PMOS sources of each main pair, the source
resistance of A Tunable Transconductor With High Linearity, section 2, eqs. 3 and 4. The main pair
is then compressive (g3 = -1.3e-7 A/V^3 at tt) and the auxiliary pair cancels it (cubic ratio 0.05
at tt, ``gm_dc``, schematic). The bias replica carries the same resistor.
