Common-mode error from the trim source
======================================

Both integrator nodes sat 41 mV above vcm and the passband gain was -0.76 dB at the trimmed code
(``trim_ac``, tt).

Cause: the fixed PMOS trim source at each output (w=0.4u l=8u) gave 61 nA, while the CMFB balances at
50 nA a sink. Its low DC loop gain (33 dB) turns the 11 nA difference into 41 mV, and the
pseudo-differential cells turn a common-mode error into a gain error.

Fix: the fixed source is w=1u l=20u (50 nA). The node error is now about 4 mV.
