Operating point lost with the slicers on
========================================

With the two slicers placed in the top level and trim_en held high from the start of a run, the
code search's second operating point (27 C, 3.3 V, slicers on) failed on mismatch sample 4 of
``thd`` at tt. Gmin stepping, source stepping and the transient operating point all gave up, and
the .ac of the search then had nothing to read (schematic, ``signoff sim ... thd --corner tt
--samples 5``).

Cause: a slicer is a comparator with positive feedback for its hysteresis. With trim_en high and
both inputs at the same DC level it has three solutions, two stable and one balanced, and the
mismatch of a sample leaves Newton iteration between them.

Fix: the testbench fixture drives trim_en from 0 V at every operating point and raises it at 5 us
into a transient, as a tester raises it before it starts the engine. The code search runs with the
slicers off, whose input capacitance differs from their on state by about 23 fF on a 45 pF node
(0.05% of cutoff). The trim testbench and the trim-mode power figure turn them on in the transient.

The off state failed next. Sample 5 of ``thd`` at tt lost its operating point at code 28 of the
search with trim_en low, and converged at code 27 with the slicers taken out (the sample's deck rerun
in ngspice with the search alone). With the tails switched off, the tail, load and latch nodes were
held by nothing but leakage. Small switches now tie each of them to a rail while trim_en is low
(tail and load nodes to vdd, the level converter's diode to vss), and the same deck converges at
code 27.
