Run times
=========

The table gives the elapsed time of every testbench run in the ``signoff run`` of
``signoff/felbiquad.toml`` inside ``.ci/run`` on a clean clone of commit 9fb6e4e, as
``scripts/run_times.py build/signoff`` reads it from each run's command and log files. Each run is
one ngspice thread, eight ran side by side, and nothing else ran on the machine. The whole
``.ci/run`` took 2580 s (43.0 minutes) of wall time: 2137 s for the ``signoff run`` of the filter,
335 s for its three planted faults, and the rest for the builds, the tests and the configurations of
the two drawn cells. The thd testbench holds the most run-minutes (15 runs) and the trim
co-simulation the longest runs, up to 14.7 minutes a corner. The run is over the 30 minutes that
the specification aims at and stands in ``signoff/pending``. The failure note "CI over its 30
minutes" gives the cuts made and the trials that were dropped.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - minutes, all runs
     - longest run, minutes
     - longest at
   * - thd
     - 15
     - 48.4
     - 3.9
     - ff_hot
   * - trim
     - 3
     - 43.9
     - 14.7
     - tt_temp_27_vdd_3.3
   * - slicer
     - 8
     - 29.9
     - 5.5
     - ss_cold
   * - function
     - 5
     - 27.0
     - 5.8
     - ff_hot
   * - trim_ac
     - 17
     - 22.0
     - 1.6
     - tt_temp_27_vdd_3.3_sample_2
   * - model
     - 3
     - 16.0
     - 6.4
     - ff_hot
   * - headroom
     - 3
     - 15.9
     - 5.4
     - ss_cold_cmofs_-0.05
   * - startup
     - 3
     - 13.5
     - 4.6
     - ff_hot
   * - tuning
     - 3
     - 8.6
     - 3.4
     - ff_hot
   * - cmfb
     - 3
     - 6.2
     - 3.0
     - ff_hot
   * - gain_cm
     - 3
     - 6.1
     - 2.9
     - ff_hot
   * - hold
     - 3
     - 5.9
     - 2.2
     - ff_hot_temp_27_vdd_3.3
   * - cm_static
     - 3
     - 4.9
     - 2.1
     - ff_hot
   * - power
     - 1
     - 4.4
     - 4.4
     - tt
   * - gm_dc
     - 3
     - 4.3
     - 1.5
     - tt
   * - noise
     - 3
     - 4.0
     - 1.5
     - ff_hot
   * - flow
     - 1
     - 3.7
     - 3.7
     - tt
   * - startup_drive
     - 1
     - 2.2
     - 2.2
     - tt
   * - logic
     - 1
     - 0.5
     - 0.5
     - tt
   * - thd_floor
     - 3
     - 0.0
     - 0.0
     - tt
   * - reset
     - 1
     - 0.0
     - 0.0
     - tt
   * - all
     - 86
     - 267.6
     -
     -
