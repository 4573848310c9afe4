Run times
=========

The table gives the elapsed time of every testbench run in the ``signoff run`` of
``signoff/felbiquad.toml`` inside ``.ci/run`` on a clean clone of commit ed75126, as
``scripts/run_times.py build/signoff`` reads it from each run's command and log files, together with
the two drawn cells' configurations (``gm_block``, ``cmfb_block``). Each run is one ngspice thread,
eight ran side by side, and nothing else ran on the machine. The whole ``.ci/run`` took 1894 s
(31.6 minutes) of wall time: 1598 s for the ``signoff run`` of the filter, 210 s for its three
planted faults, and the rest for the builds, the tests and the configurations of the two drawn
cells. The trim co-simulation is the longest run, 17.6 to 18.7 minutes a corner. The run is over the
30 minutes that the specification aims at and stands in ``signoff/pending``. The failure note "CI over
its 30 minutes" gives the cuts made and the trials that were dropped.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - minutes, all runs
     - longest run, minutes
     - longest at
   * - trim
     - 3
     - 54.6
     - 18.7
     - ff_hot_temp_27_vdd_3.3
   * - thd
     - 13
     - 31.9
     - 2.9
     - tt_sample_2
   * - slicer
     - 8
     - 29.6
     - 6.6
     - ss_cold
   * - function
     - 5
     - 22.9
     - 4.9
     - tt_cmofs_-0.01
   * - trim_ac
     - 14
     - 14.2
     - 1.3
     - tt_temp_27_vdd_3.3_sample_2
   * - startup
     - 3
     - 12.3
     - 4.3
     - ff_hot
   * - model
     - 3
     - 11.5
     - 4.0
     - ff_hot
   * - tuning
     - 3
     - 5.9
     - 2.2
     - tt
   * - headroom
     - 1
     - 4.3
     - 4.3
     - ss_cold
   * - power
     - 1
     - 3.6
     - 3.6
     - tt
   * - cmfb
     - 3
     - 3.2
     - 1.2
     - tt
   * - flow
     - 1
     - 3.1
     - 3.1
     - tt
   * - hold
     - 3
     - 2.9
     - 1.1
     - tt_temp_27_vdd_3.3
   * - gm_dc
     - 3
     - 2.5
     - 1.0
     - tt
   * - noise
     - 3
     - 2.0
     - 0.8
     - tt
   * - gm_block
     - 3
     - 0.5
     - 0.2
     - ss_cold
   * - logic
     - 1
     - 0.3
     - 0.3
     - tt
   * - thd_floor
     - 3
     - 0.1
     - 0.0
     - tt
   * - cmfb_block
     - 3
     - 0.0
     - 0.0
     - ss_cold
   * - reset
     - 1
     - 0.0
     - 0.0
     - tt
   * - all
     - 78
     - 205.3
     -
     -
