Trim engine flow
================

The trim engine ``felbiquad_trim`` is taken through the stock OpenROAD flow (ORFS) of the
ihp-sg13g2 platform, with its default parameters, from synthesis through detailed routing.
``flow/run.py`` runs ``make route`` of the installed flow on ``flow/config.mk`` with the flow's work
and results under the run folder (``$SIGNOFF_DIR`` inside signoff, ``build/flow`` otherwise), then
times the routed database in a session of its own for each corner and prints three figures:

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - ``setup_slack_ns``
     - worst setup, recovery and max-delay slack of the slow and fast corners, in ns
   * - ``hold_slack_ns``
     - worst hold and removal slack of the slow and fast corners, in ns
   * - ``route_violations``
     - violations left by the detailed router

The script exits non-zero and prints none of them when a flow step fails, a report or file that it
reads is missing, a number cannot be parsed, a slack is infinite (nothing timed), ``check_setup`` is
not clean, or a slew, capacitance or fanout limit is violated. The violation count is taken from the
router's DRC report and must agree with the count in the router's metrics. The flow's ``make lvs``
fails as installed, so the run stops at routing and uses no result of it.

Settings
--------

.. list-table::
   :header-rows: 1

   * - setting
     - value
     - reason
   * - ``SYNTH_HDL_FRONTEND``
     - slang
     - reads the SystemVerilog as written
   * - ``NUM_CORES``
     - 1
     - the run shares CI with the ngspice runs
   * - ``CORE_UTILIZATION``, ``PLACE_DENSITY``
     - 45%, 0.70
     - a small die that still routes in a few iterations
   * - ``CORNERS``
     - slow fast
     - the flow repairs both Liberty corners, not only one
   * - ``HOLD_SLACK_MARGIN``
     - 0.1 ns
     - hold repair keeps a margin over the routed result
   * - ``SKIP_CTS_REPAIR_TIMING``, ``POST_CTS_TCL``
     - 1, ``flow/post_cts.tcl``
     - the SDC is read again once the tree is built, so that port delays count from the mean clock
       arrival before timing is repaired
   * - ``CTS_CLUSTER_SIZE``, ``CTS_BUF_DISTANCE``
     - 8, 50 um
     - Liberty's fanout limit of 8 also binds the clock tree, at the leaves and at the root
   * - ``MAKE_TRACKS``
     - ``flow/tracks.tcl``
     - Metal1 to Metal5 tracks at 0.48 um in x and 0.42 um in y, on the cell grid
   * - ``FASTROUTE_TCL``
     - ``flow/fastroute.tcl``
     - layer adjustment of 0.3 on Metal2 to Metal5
   * - ``FILL_CELLS``
     - sg13g2_fill_1, sg13g2_fill_2
     - decap cells placed after routing can break spacing to wires

Constraints
-----------

``flow/constraint.sdc`` sets clk to 390.2 ns (2.5625 MHz) with 0.2 ns setup and 0.05 ns hold
uncertainty, and a 5% derate on cell and net delays (early 0.95, late 1.05). Every input is driven by
sg13g2_buf_4 and every output is loaded with 10 fF. The tester's ports (rst_n, start, trim, done,
fail) have input and output delays of 0 ns (min) and 78.04 ns (max, 20% of the period), counted from
the mean clock arrival at the registers once the tree is built. rst_n is checked for recovery and
removal.

in_sign and out_sign are asynchronous to clk and each enters a two-flop synchroniser inside the
engine. Their hold check is declared false, and a max delay of 20 ns (a twentieth of a count)
without clock latency bounds each path to its first flop, so that the two paths cannot skew the
measured delay.

Timing
------

After routing, parasitics are extracted with the kit's OpenRCX rules (IHP_rcx_patterns.rules), which
are nominal only. Their capacitance is scaled by 1.12 for the slow corner and by 0.88 for the fast
corner, the spread of the kit's other extraction rule sets. Each corner is then timed alone, with
sg13g2_stdcell_slow_1p08V_125C or sg13g2_stdcell_fast_1p32V_m40C, propagated clocks and the SDC read
again with the built tree.

Results
-------

The figures come from testbench ``flow`` (``python3 flow/run.py``, also ``make flow``) in the
``signoff run`` inside ``.ci/run`` on a clean clone of commit ed75126. The run took 3.1 minutes of
wall time on one thread beside the other runs.

.. list-table::
   :header-rows: 1

   * - figure
     - row
     - limit
     - slow
     - fast
     - result
   * - ``setup_slack_ns``
     - logic_setup_slack
     - at least 0 ns
     - 19.71 ns
     - 19.88 ns
     - 19.71 ns
   * - ``hold_slack_ns``
     - logic_hold_slack
     - at least 0 ns
     - 0.34 ns
     - 0.11 ns
     - 0.11 ns
   * - ``route_violations``
     - logic_route
     - at most 0
     -
     -
     - 0

The worst setup figure is the 20 ns max-delay bound on the slicer inputs, and the clk path group
keeps 309 ns. Synthesis gives 914 cells on 225 timed endpoints. The router's DRC report lists no
violation.
