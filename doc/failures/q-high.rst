Q above Butterworth
===================

After trim the -3 dB cutoff was 10.25 kHz at tt (``trim_ac``, schematic), 2.5% above the
-90 degree point that the trim finds.

Cause: excess phase in the cells' mirrors raised Q to 0.727 against 0.707 with the nominal
capacitor ratio.

Fix: the floating part of C2 is 6% smaller (two 78 um squares instead of 80.6 um). The trimmed cutoff
at tt is 9980 Hz (``trim_ac``, schematic). The excess phase varies with process, so the corners
must be watched.
