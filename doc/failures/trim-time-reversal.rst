Trim co-simulation stopped by a time reversal
=============================================

In the clean-clone CI run of commit c5fa506, the first with the redesigned slicers, ``trim`` gave no
figure at any corner. Each run stopped with "time reversal in Icarus Shim VPI", then "Timestep too
small" at node trim2, and the measurements at 3.08 ms found nothing. The same testbench had run
through at all three corners on the extracted core with the slicers' first cut.

The reversals fall at 0.373, 0.775, 1.177, 1.578 and 1.977 ms, 0.4 ms apart, which are the times
at which the engine moves to its next code. Driving the trim bits in 20 ns instead of 2 ns did not
help: a three-corner run with 20 ns edges stopped at 1.177 ms (tt), 1.578 ms (ss_cold) and 1.977 ms
(ff_hot), and the change was taken back. A 0.6 ms copy at ff_hot had passed with 20 ns edges, only
because its window held a single code change.

Cause: not found yet. ngspice rejects a time step at a code change and steps back to a time the
Icarus side has already passed. What in the new slicer makes that rejection happen was not traced.

Fix: none yet. The row stands in ``signoff/pending``.
