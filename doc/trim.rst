Trim
====

The cutoff is trimmed in production at 27 C and 3.3 V. The tester drives a 10 kHz differential tone
of 1.0 Vpp at the common mode of pin vcm, slices the tone and the differential output at zero with
two comparators of its own, and runs the trim engine ``felbiquad_trim`` on a 2.5625 MHz clock. That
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

The result is accepted only if the last code c reads above the target and c + 1 reads at or below
it, with both within half a quarter period a delay of the target. The nearer of the two is kept and a
tie keeps c. Otherwise, or when an edge is missing for two tone periods, fail is asserted. The engine
never forms c + 1 in six bits, so code 63 fails instead of wrapping to 0. An inverted or swapped
comparator reads near half a period and fails.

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
     - comparator outputs, synchronised inside by two flops each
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

Resolution
----------

With MEASURE = 2 the four measured edges see only half of the quarter-count walk, so a sum can be off
by about 2 counts while one code is 1.85 counts. The transistor testbench therefore resolves the code
to about one step (0.8% of cutoff). The case ``bench_phase90_code45`` of ``make trim-test`` shows this
and is kept as a listed miss in ``tests/trim/known_misses.txt``. Production uses MEASURE = 4.

Run time
--------

The ``trim`` testbench runs the engine in Icarus under ngspice's d_cosim on the transistor filter.
The tester clock is made inside the Verilog wrapper ``felbiquad_trim_cosim``, so no clock edge sets
an analog breakpoint, and only the comparator edges and the trim bits cross between the domains. The
comparator bridges switch only at analog time points, so the step is held at 100 ns.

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
