Cold operating point at 0 C and 3.6 V
=====================================

The first whole ``signoff run`` failed row held_cutoff at tt: after the reset to 0 C and 3.6 V in the
``hold`` testbench, Newton iteration, gmin stepping, source stepping and the transient fallback all
failed, with every node voltage at NaN. The same operating point failed on its own, reproducibly.

Cause: the kit's rppd model carries a thermal node per resistor with only 1 pS to ground, and the
filter has 146 of them. With ideal resistors in place of either the DAC string or the cells' source
resistors, the same operating point converged.

Fix: the configuration sets ngspice's rshunt to 1e12 ohm, 1 pS from every node to ground, which is
below any junction leakage here. The operating point then converges (vcm 2.019 V), and ``hold`` at tt
gives 6.1% (schematic).
