Power-up transient stalled
==========================

The start-up and function testbenches stopped with "timestep too small" near 1.1 V of the supply
ramp, with ngspice naming node ibias.

Cause: the trim level shifters, then cross-coupled latches, flipped during the ramp while the tree's
nodes sat between switches that were all off. Bisection found it only with both the shifters and the
tree in place. ngspice's default truncation-error factor (trtol 7) let the step grow across the flip.

Fix: the two power-up testbenches set trtol=1. The latches were later replaced (see the note on the
operating point lost when a trim bit changed), and the setting was kept.
