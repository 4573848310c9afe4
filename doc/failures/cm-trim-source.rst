Common-mode error from the trim source
======================================

Both integrator nodes sat 41 mV above vcm and the passband gain was -0.76 dB at the trimmed code
(``trim_ac``, tt).

Cause: the fixed PMOS trim source at each output (w=0.4u l=8u) gave 61 nA, while the CMFB balances at
50 nA a sink. Its low DC loop gain (33 dB) turns the 11 nA difference into 41 mV, and the
pseudo-differential cells turn a common-mode error into a gain error.

Fix: the fixed source was made w=1u l=20u (50 nA), which left about 4 mV. Both the source and the
sink were later raised to 0.5 uA (see the note on distortion under mismatch).
