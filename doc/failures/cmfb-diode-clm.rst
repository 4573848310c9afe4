CMFB output diode ratio
=======================

The common mode of the CMFB testbench sat 6 to 7 mV low at every corner (``cmfb_block``).

Cause: the NMOS diode at vcmfb (w=10u l=8u ng=10) carried 9.75 times the sink current instead of 10,
because the sinks' drains sit near 2 V against 0.64 V on the diode.

Fix: the diode length is 7.7 um. The error is under 1 mV at all three corners (``cmfb_block``).
The diode was later made the same device as the sinks (see the note on distortion under mismatch).
