CI over its 30 minutes
======================

The clean-clone ``.ci/run`` of commit 4e2235a took 52.9 minutes on 8 cores against the plan's 30.
Its ``signoff run`` of ``signoff/felbiquad.toml`` held 70 runs and 354 run-minutes (the sum of every
run's elapsed time), and the trim co-simulation took 31 to 32 minutes a corner.

Cause: the decks were longer than their figures need, and that run shared the machine with up to six
other simulations for its first 12 minutes, while the three trim runs, which start first, were under
way. A trim run took 29 ms a time point there and 16 to 19 ms with three to seven runs beside it.
Every ngspice run of ``signoff`` is already on one thread (its ``.spiceinit`` sets
``num_threads=1``). Most time points of a filter run fall on edges: in a 2.9 ms trim run at tt with
a 200 ns step limit (on the trial DAC below), 41% of the 51,450 accepted points lay within 0.3 us of
the ADC sampler's clock edges, 7% at the 20 us strobes and about a quarter at the slicers' edges.

Fix: each deck cut to what its figure needs, each change checked by ``signoff sim`` on the
working tree with felbiquad_gm and felbiquad_cmfb extracted.

.. list-table::
   :header-rows: 1

   * - deck
     - change
     - check
   * - thd, thd_floor
     - one period after 0.2 ms (9 time constants of the poles) instead of two after 0.5 ms, read by
       ``spectrum.py --periods 1``
     - one period after 0.2 ms gave -51.226 and -53.091 dBc at tt and ss_cold and worst seeds of
       -47.114 (tt) and -48.351 dBc (ss_cold), and after 0.3 ms -49.976 dBc at ff_hot, the
       two-period figures of 4e2235a within their rounding
   * - function
     - one passband period after 0.25 ms of power-up
     - -0.1599 dB and 23.658 dB at tt, as two periods gave
   * - startup
     - codes 0 and 63 instead of 0, 32 and 63
     - in the run of 59b2c28 the error at code 32 lay between those at codes 0 and 63 at every
       corner (tt 8.65, 8.75 and 8.92 mV at node 1)
   * - slicer
     - trip sweeps over +-12 mV instead of +-20 mV
     - hysteresis 3.1 mV at tt. A trip beyond 9 mV already fails the offset or hysteresis row.
   * - power
     - one period after 0.2 ms
     - 107.93 uW at tt, as before
   * - trim
     - step limit 500 ns instead of 200 ns
     - codes 34, 52 and 16 at tt, ss_cold and ff_hot, as with 200 ns, and 59,889 time points at tt
       against 65,119

The clean-clone ``.ci/run`` of 59b2c28, before the startup change and the 0.2 ms thd settling, took
34.3 minutes: 224.6 run-minutes in 30.9 minutes of ``signoff run``, the trim 21.5 minutes a corner
and 139 s for the planted fault.

The clean-clone ``.ci/run`` of a88a3ff, with every change above, took 27.2 minutes: 173.8
run-minutes in 24.0 minutes of ``signoff run``, the trim 16.4 to 16.9 minutes a corner and 127 s for
the planted fault. Every figure in the README's results table reads the same from it as from the
run of 4e2235a.

The real-number model, the engine's testbench around it, the OpenROAD flow and two more planted
faults took the clean-clone run of 819cf23 to 35.3 minutes: 197.1 run-minutes in 27.2 minutes of
``signoff run`` and 394 s for the three planted faults of the filter, which run one after another.
Its last runs were the two input common-mode passbands, queued after every other row and started at
1378 s, and each fault ran its testbench at every corner: ``gm_dc`` in 1.9 minutes and ``model``,
with its thd record, in 3.9.

Fixes, each checked by ``signoff sim`` at tt on the extracted core:

.. list-table::
   :header-rows: 1

   * - change
     - check
   * - ``gm_dc``'s cell on ideal sources at the DAC's tree outputs, read at the trimmed code and at
       codes 0 and 63 from a DAC deck of their own
     - 61 s at tt against 112 s, gm 3.8822 uS as before. The vaux fault still fails row
       ``gm_cubic`` (cubic ratio 3.43 at ff_hot, 1.00 at ss_cold)
   * - the slicer and input common-mode rows first among the project's rows
     - their runs start before the mismatch samples of thd and trim_ac
   * - slicer trip sweeps over +-9 mV, then in 0.2 mV steps
     - hysteresis 3.0 mV and offset 3.9 mV at tt, against 3.1 and 3.9 mV with 0.1 mV steps. A
       trip beyond 9 mV fails the offset or hysteresis row either way
   * - the tuning range on a testbench of its own (``tuning``), the model's block decks without the
       thd record
     - 107 s at ss_cold with the planted C2 fault, which fails row ``tuning_range_high`` as before

The run of 680d5eb, with all but the last two changes, took 34.7 minutes: 207.4 run-minutes in 26.3
minutes of ``signoff run`` and 415 s of faults. The same testbenches as in 819cf23 ran about 8%
slower there (the trim 19.8 minutes a corner against 17.8), so the machine's own speed moves the
whole run by two or three minutes. The run of ed75126 with every change took 31.6 minutes: 205.3 run-minutes in 26.6 minutes of
``signoff run`` and 210 s of faults, the trim 17.6 to 18.7 minutes a corner. It is still over the
30 minutes, so the run time stands in ``signoff/pending`` with that figure. The trim co-simulation
(about 18 minutes a corner) and the 205 run-minutes on 8 cores (25.7 minutes) leave no room for a
further cut of the queue alone: a shorter run needs shorter filter decks, chiefly thd, slicer and
function (84 run-minutes together).

Tried and dropped:

.. list-table::
   :header-rows: 1

   * - trial
     - result
   * - SETTLE = 1 in the trim testbench
     - the search ran 2.3 ms, but ss_cold ended with fail (tt and ff_hot gave codes 34 and 16), so
       the testbench keeps SETTLE = 2
   * - reltol 1e-3 in the trim search
     - 40% fewer time points at tt, but "Timestep too small" 1.98 ms into ss_cold (both on the
       trial DAC below, ss_cold at its own 0 C and 3.0 V)
   * - vtune tree of NMOS switches alone (the taps sit below 0.25 V, where a PMOS half never
       conducts), 126 fewer MOS of the filter's 829
     - about 17% less time a point, but the first operating point of ``trim_ac`` at ss_cold failed
       in every fallback (gmin stepping, source stepping, transient), where the transmission-gate
       tree converges, so the tree keeps its transmission gates. The likely cause is that no NMOS
       switch conducts while the supply is stepped up from zero, which was not looked into further.
   * - stopband from the operating point over 0.215 ms instead of from power-up over 0.25 ms
     - attenuation 23.656 dB at tt against 23.658 dB from power-up, but the locked row measures the
       attenuation from power-up, so the stopband stays from power-up
   * - trim step limit of 1 us instead of 500 ns
     - the same codes, with 59,812 time points at tt against 59,889, so no gain
   * - ADC sampler clock edges of 5 ns instead of 20 ns
     - 2,647 time points in 0.5 ms of thd against 2,626, so no gain
   * - KLU instead of the default sparse solver
     - a 0.1 ms trim run had reached 15 us after three times as long as the default solver took
       for the whole 0.1 ms

The balanced circuit of 9fb6e4e added thirteen rows and five testbenches, and its clean-clone
``.ci/run`` took 43.0 minutes: 2137 s for the ``signoff run`` of the filter (86 runs, 267.6
run-minutes), 335 s for its three planted faults. Runs at ff_hot took longer than the same runs at tt
(2.9 against 1.2 minutes for ``gain_cm``), because most of their operating points at ff_hot now need
source stepping after both gmin stepping methods fail (nine times in one ``gain_cm`` run). The trim
co-simulation runs on the ADC sampler's averaged equivalent, which took 42,730 time points and
14.1 minutes at tt against 60,118 points and 19.7 minutes with the running sampler, at the same code
34 (``signoff sim`` of ``trim`` on f7d7af1). The next cuts are the operating point at ff_hot and the
thd testbench's 15 runs (48 run-minutes).
Skipping gmin stepping (``gminsteps=0`` in the configuration's options) took ``gain_cm`` at ff_hot
3.3 minutes at the same code, one operating point falling through to a transient one, so it gave no
gain and was dropped (``signoff sim`` on a copy of the configuration, two runs beside the CI run).
