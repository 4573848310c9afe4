Distortion under mismatch
=========================

With fixed-seed mismatch at tt, THD was -30.2 dBc (HD2) and -32.7 dBc (HD3) on two samples against
-62.5 dBc nominal (``thd``, schematic, two samples).

Cause: mirror mismatch inside each cell and tail mismatch in the CMFB amplifier turn the differential
signal into common-mode current at f and 2f, about 6 nA a node for one sigma. The CMFB held each node
with only about 0.5 uS, so this became 10 to 20 mV of common mode, and the pseudo-differential cells
turn common mode into gain, HD2 and HD3.

Fix: the CMFB conductance was raised about six times. The sinks and the amplifier's output diode are
now the same device (w=2u l=16u) at 0.5 uA, the fixed sources carry 0.5 uA from vbp, and the
amplifier's pairs are w=2u l=20u so they keep their gain at the 0.25 V peak of each side. The loop now
crosses at 95 to 110 kHz with 78 degrees of margin (``cmfb``, tt). The worst of five samples is
-40.3 dBc (``thd``, tt, schematic), which meets the specification's limit with only 0.3 dB to spare.
The larger trim currents raised the nominal THD from -62.5 to -54.5 dBc (``thd``, tt) and the
input-referred noise from 67.5 to 85.0 uVrms at tt and 94.6 uVrms at ff_hot (``noise``). A noise
breakdown at ff_hot showed the fixed sources of Gm1 and Gm2 (then w=2u l=4u) as the largest
contributors, mostly flicker, so they were made w=8.7u l=16u, with the width set for 0.5 uA against
the 4u/4u vbp diode. An operating point with that source gave 78.1 uVrms at ff_hot and a node common
mode within 3.1 mV of vcm at all three corners.
