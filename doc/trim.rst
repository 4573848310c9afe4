Trim
====

The cutoff is trimmed in production at 27 C and 3.3 V. The tester drives a 10 kHz differential tone
of 1.0 Vpp at the common mode of pin vcm, slices the tone and node 2 at zero with the macro's two
slicers (in_sign and out_sign), and runs the trim engine ``felbiquad_trim`` on a 2.5625 MHz clock. That
clock gives 256.25 counts a tone period, so successive edges walk a quarter count and a sum over
several periods resolves a fraction of a count. The code the engine returns is written to the trim
pins and held for the life of the part.

Procedure
---------

For each code under test the engine waits SETTLE tone periods, then sums over MEASURE periods the
delay from each rising input edge to the next rising output edge and from each falling input edge to
the next falling output edge. Summing both edges cancels a comparator offset to first order. The
target is a quarter period for each delay summed (512.5 counts for MEASURE = 4). A successive
approximation sets the six bits from the top, and a sum above the target keeps the bit set, because
a lag beyond 90 degrees means the cutoff is low. A higher code lowers vtune and raises the cutoff.

A slicer without hysteresis can chatter for a clock or two at a slow crossing. Each synchronised
sign therefore takes its edge at its first transition and then ignores its own further transitions
for BLANK clocks, the same on both signs. The edge is stamped where the chatter starts, so chatter
neither opens nor closes an extra delay window nor moves the stamp. A filter that waits for a level
to hold is not used, because it would stamp a chattering output late by the length of its chatter,
and that error does not cancel between the two signs (one clock is 1.4 degrees, 1.7% of cutoff).
BLANK = 8 is far under the 128 counts of half a tone period. A sign that is still different from its
last edge when its blanking ends takes a new edge at that clock.

The result is accepted only if the last code c reads above the target and c + 1 at or below it,
with both within half a quarter period a delay of the target. One of the two is a code measured a
second time, and a second reading can lie a count or two from the first because the edges walk a
quarter count each period, so either may miss the target by up to two counts (``TOLERANCE``)
provided the sum does not rise from c to c + 1. The nearer of the two is kept and a tie keeps c.
Otherwise, or when an edge is missing for two tone periods, fail is asserted. Both ends of the range
take the same tolerance: code 0 is kept when it reads less than two counts below the target, and a
search that ends with code 63 above the target pairs it with code 62 instead of forming 64 (which
would wrap to 0), so code 63 is kept when it reads less than two counts above. Farther out, either
end fails. An inverted or swapped comparator reads near three quarters of a period and fails.

.. list-table:: ports of felbiquad_trim
   :header-rows: 1

   * - port
     - direction
     - function
   * - clk
     - in
     - tester clock, 2.5625 MHz
   * - rst_n
     - in
     - asynchronous reset, active low
   * - start
     - in
     - a rising edge begins a trim
   * - in_sign, out_sign
     - in
     - comparator outputs, synchronised inside by two flops each and blanked after each edge
   * - trim[5:0]
     - out
     - code under test while running, the result after done, 32 from reset and after fail
   * - done, fail
     - out
     - status, held until the next start or reset

.. list-table:: parameters
   :header-rows: 1

   * - parameter
     - production
     - transistor testbench
   * - SETTLE
     - 2
     - 2
   * - MEASURE
     - 4
     - 2
   * - BLANK
     - 8
     - 8

Resolution
----------

With MEASURE = 2 the four measured edges see only half of the quarter-count walk, so a sum can be off
by about 2 counts while one code is 1.85 counts. The transistor testbench therefore resolves the code
to about one step (0.8% of cutoff). The case ``bench_phase90_code45`` of ``make trim-test`` shows this
and is kept as a listed miss in ``tests/trim/known_misses.txt``. Production uses MEASURE = 4.

Tests
-----

``make trim-test`` runs ``tests/trim/tb_trim.sv`` in Icarus. A stand-in filter delays the comparator
edges by the phase of a Butterworth low-pass whose cutoff moves 0.8% a code, or by a linear or step
law where a case needs exact sums. The tone edges sit 1/16 count after a clock edge. The production
setting is used unless the case name begins with ``bench``. A case passes when done or fail matches
and the status holds for three tone periods. A failing case named in ``tests/trim/known_misses.txt``
is reported but does not fail the run.

.. list-table:: cases of make trim-test
   :header-rows: 1
   :widths: 38 42 20

   * - cases
     - stimulus
     - expected
   * - ``phase90_code45``
     - -90 degrees exactly at code 45
     - done 45
   * - ``straddle_lower_nearer``, ``straddle_higher_nearer``
     - -90 degrees at code 20.25 and 20.75
     - done 20, done 21
   * - ``tie_keeps_lower``
     - linear law, sums 514 and 511 counts at codes 40 and 41
     - done 40
   * - ``offset_plus_5mv``, ``offset_minus_5mv`` and both ``_higher``
     - output comparator offset of +5 mV and -5 mV at code 20.25 and 20.75
     - done 20, done 21
   * - ``inverted_output``, ``swapped_comparators``, ``output_stuck_low``, ``output_stuck_high``,
       ``input_stuck``
     - garbled comparators
     - fail
   * - ``beyond_top_code``, ``beyond_bottom_code``
     - cutoff 10% beyond each end of the range
     - fail
   * - ``answer_code1``, ``answer_code32``, ``answer_code62``
     - -90 degrees at code 1.2, 32.15 and 61.8
     - done 1, 32, 62
   * - ``end_code0_above``, ``end_code0_below``
     - -90 degrees at code 0.2 and -0.25, code 0 reading 513 and 511
     - done 0
   * - ``end_code63_below``, ``end_code63_above``
     - -90 degrees at code 62.8 and 63.25, code 63 reading 512 and 513
     - done 63
   * - ``end_code0_reads_511``, ``end_code0_reads_510``
     - linear law, code 0 reading 1.5 and 2.5 counts below the target
     - done 0, fail
   * - ``end_code63_reads_514``, ``end_code63_reads_515``
     - linear law, code 63 reading 1.5 and 2.5 counts above the target
     - done 63, fail
   * - ``window_inside``, ``window_outside``
     - step law, delays of 95 and 33 counts, then 100 and 28 counts
     - done 40, fail
   * - ``bench_phase90_code45``
     - MEASURE = 2, -90 degrees exactly at code 45
     - done 45, listed miss (see Resolution)
   * - ``bench_straddle_lower_nearer``, ``bench_straddle_higher_nearer``
     - MEASURE = 2, -90 degrees at code 20.2 and 20.8
     - done 20, done 21
   * - ``bench_inverted_output``, ``bench_beyond_top_code``
     - MEASURE = 2, garbled output and cutoff out of range
     - fail
   * - ``bench_end_code63_above``
     - MEASURE = 2, -90 degrees at code 63.25, code 63 reading 257
     - done 63
   * - ``glitch_<sign>_<shape><clocks>_code20``
     - chatter after every crossing, -90 degrees at code 20.25
     - done 20
   * - ``glitch_<sign>_<shape><clocks>_code45``
     - chatter after every crossing, -90 degrees at code 45
     - done 45

The chatter cases cover every combination of sign (``out``, ``in`` or ``both``), shape and length
(one or two clocks), 24 cases in all. The chatter is placed in whole clocks after the clean
crossing, so the engine samples the same pattern at every clock phase. The longest ends six clocks
after the crossing, inside BLANK.

.. list-table:: chatter shapes as sampled after a rising crossing
   :header-rows: 1

   * - shape
     - one clock
     - two clocks
   * - return, one drop back to the old level
     - 1 0 1
     - 1 0 0 1
   * - bounce, two drops about the new level
     - 1 0 1 0 1
     - 1 0 0 1 0 0 1

Chatter may move the code by one step at most. Each chatter case expects the clean code itself,
because blanking leaves every stamp at the clean crossing. Chatter on both signs at once cancels a
late stamp, so only the single-sign cases catch one. ``make trim-test`` ends with 57 passed and 1
failed, the failure being the listed miss ``bench_phase90_code45``.

Run time
--------

The ``trim`` testbench runs the engine in Icarus under ngspice's d_cosim on the transistor filter.
The tester clock is made inside the Verilog wrapper ``felbiquad_trim_cosim``, so no clock edge sets
an analog breakpoint, and only the comparator edges and the trim bits cross between the domains. The
wrapper hands the trim bits, done and fail to the deck only at 20 us strobes, and the deck sets a
breakpoint 0.5 ns after each, so d_cosim never has to cut a time step it has already run. The
slicers' own edges are fast, so the truncation error control places the comparator bridges' time
points, and the step limit is 500 ns. At 200 and 500 ns the search returned the same codes at all
three corners, as did 100 and 200 ns on the DAC before its vaux tree (failure note "Trim
co-simulation stopped by a time reversal").

.. list-table:: trim run cost
   :header-rows: 1

   * - run
     - simulated time
     - time points
     - analysis time
   * - ``make trim-pilot``, ideal stand-in, two codes
     - 0.9 ms
     - 18,031
     - 2.3 s
   * - ``make trim-cosim``, ideal stand-in, whole search
     - 4 ms
     - 80,064
     - 9.3 s
   * - ``trim`` testbench, transistor filter, tt, whole search (schematic, signoff run of commit d2c5e38)
     - 3.1 ms
     - 55,596
     - 487 s
   * - ``trim`` testbench, transistor filter, tt, whole search (extracted core, signoff run of commit a88a3ff)
     - 2.9 ms
     - 59,889
     - 1001 s
