Slicer offset that did not cancel between edges
===============================================

The first cut of felbiquad_slicer met every nominal row, but five fixed-seed mismatch samples of the
``slicer`` testbench at tt (``signoff sim``, schematic) gave offsets of 4.25, 5.6, 5.35, 2.25 and
5.4 mV, and the trip-point sweeps, then only +-8 mV wide, found no trip in two samples. The delay
difference was 9, 100, 0.8, 17 and 49 ns. In sample 2 the input slicer's rising and falling delays
were 368 and 23 ns and the node-2 slicer's -76 and 666 ns, so the node-2 slicer's mean delay moved
55 ns from nominal. With a linear front end an offset moves both edges by the same time in
opposite directions and cancels in their mean. The input capacitance of the same sample was 80 fF
against 32 fF nominal.

Cause
-----

A +-20 mV DC sweep of the node-2 slicer of sample 2 put its trip points at -5.1 and -11.5 mV, an
offset of -8.3 mV and a hysteresis of 6.4 mV (3.75 mV nominal). The preamplifier output crossed zero
at -8.5 mV. Its gain was far from constant: in the nominal slicer it rose from 10 at zero input to
about 100 at 11 mV, and in sample 2 from 7 at its crossing to about 50 at 16 mV past it on one side.

The sample's threshold draws were then applied one device group at a time, as gate offset sources in
an otherwise nominal slicer (the kit's ``mm_ok=0`` was not used, because it changes the draws of
every later device).

.. list-table::
   :header-rows: 1

   * - draws applied
     - offset (mV)
     - hysteresis (mV)
   * - all
     - -7.6
     - 6.1
   * - preamplifier diode loads
     - -4.6
     - 5.1
   * - input pair
     - -2.9
     - 3.75
   * - preamplifier cross-coupled loads
     - -0.2
     - 3.9
   * - latch loads
     - 0.1
     - 4.4
   * - latch input pair, output stage
     - -0.1 or less
     - 3.75

The preamplifier diodes were 1.5 um by 0.5 um (0.75 um2, 5.2 mV threshold sigma), and in this
sample they were 9.2 mV apart. Their cross-coupled loads were 0.8 of the diodes, which made the
preamplifier's gain, and with it its time constant, depend strongly on its operating point. With the
diodes that far apart, the latch's two trip points fell where the preamplifier's gain differed, so the
two edges met different dynamics and the offset no longer cancelled in their mean. The same gain acts
on the input pair's gate-drain capacitance, which raised the input capacitance.

Fix
---

The preamplifier is now linear and the hysteresis sits after two gain stages.

- Preamplifier: plain PMOS diode loads of 1 um by 16 um, with about a seventh of the input pair's
  gm, so their mismatch is divided by about 7 at the input. Its gain is 7.0 and constant to within
  1% over +-4 mV. The input pair is 12 um by 2 um, the
  largest area that keeps the input capacitance near 45 fF. NMOS cascodes above the input pair keep
  the preamplifier's gain off its gate-drain capacitance, and their gate is a 50 nA diode stacked on
  the tail node. While disabled, that diode is switched off the tail and its gate rises to vdd, so
  the input drains follow the loads and no channel forms under the input gates.
- A second linear stage (0.25 uA, gain 4.9) drives the latch, so the latch input sees 34 times the
  slicer input.
- The latch (0.25 uA) has cross-coupled loads 8 times its diodes. It flips fast once its fold is
  reached, and its hysteresis of about 110 mV, divided by the gain in front, is about 3 mV at the
  input.
- The PMOS copies into the single-ended stage are 3 times the latch diode, for a fast edge at c.

The testbench now sweeps each slicer on its own over +-12 mV in 0.1 mV steps, up and then down. A
sweep point that fails to converge is rescued at the sources' time-zero values, and Newton can also
land on a latch's unstable middle branch. Both happened with the slicers swept together: with a DC
iteration limit of 500, a rescued point gave both slicers of one sample at ss_cold a hysteresis
of 0.15 mV, and with a limit of 2000 the node-2 slicer's flip pulled the input slicer's latch onto its
middle branch in another sample. The sines are therefore zeroed for the sweeps, each trip is read on
the sweep value, the DC iteration limit is 2000, and the trip figures are not printed when any sweep
point leaves the swept latch within 0.1 V of balance. With a 2 mV and a 3 mV source in series with
the two slicers' inputs, the sweeps returned offsets of 2.0 and 3.0 mV and an unchanged hysteresis.

Results
-------

``slicer`` through ``signoff sim`` with five fixed-seed samples at each corner, schematic. The
offset is the worse of the two slicers. The delay difference over seeds is the node-2 slicer's mean
delay less the input slicer's.

In the clean-clone CI run of commit c5fa506 (schematic slicers), the offset was at most 3.7 mV
over five seeds at tt, the delay difference 16.6 to 22.4 ns at the three corners and at most
26.8 ns over the seeds, and the hysteresis 2.75 to 3.85 mV. That run used the testbench before its
latch-balance check was added.

The offset is now limited by the input pair. Its sigma is about 2.0 mV, from the kit's NMOS
threshold mismatch of 7 mV um over 24 um2, and more area would take the input capacitance past
50 fF. The delay difference, not the offset, is what reaches the trim, and it stays below 30 ns in
every sample.
