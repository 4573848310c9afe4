Run times
=========

The table gives the elapsed time of every testbench run in the ``signoff run`` of
``signoff/felbiquad.toml`` inside ``.ci/run`` on a clean clone of commit a88a3ff, as
``scripts/run_times.py build/signoff`` reads it from each run's command and log files. Each run is
one ngspice thread, eight ran side by side, and nothing else ran on the machine. The whole
``.ci/run`` took 1631 s (27.2 minutes) of wall time: 1442 s for the ``signoff run`` of the filter,
127 s for its planted fault, and the rest for the builds, the tests and the configurations of the two
drawn cells. The trim co-simulation is the longest run, 16.4 to 16.9 minutes a corner for 58,900 to
59,900 time points (973 to 1001 s of analysis). The failure note "CI over its 30 minutes" gives the
cuts that brought the run under 30 minutes and the trials that were dropped.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - minutes, all runs
     - longest run, minutes
     - longest at
   * - trim
     - 3
     - 49.9
     - 16.9
     - tt_temp_27_vdd_3.3
   * - slicer
     - 8
     - 30.3
     - 7.5
     - ss_cold
   * - thd
     - 13
     - 29.2
     - 2.6
     - tt_sample_2
   * - function
     - 5
     - 20.2
     - 4.2
     - tt
   * - trim_ac
     - 14
     - 12.2
     - 1.3
     - tt_temp_27_vdd_3.3_sample_2
   * - startup
     - 3
     - 11.9
     - 4.0
     - ss_cold
   * - gm_dc
     - 3
     - 4.6
     - 2.1
     - tt
   * - headroom
     - 1
     - 3.9
     - 3.9
     - ss_cold
   * - power
     - 1
     - 3.1
     - 3.1
     - tt
   * - hold
     - 3
     - 3.0
     - 1.2
     - tt_temp_27_vdd_3.3
   * - cmfb
     - 3
     - 3.0
     - 1.1
     - tt
   * - noise
     - 3
     - 1.9
     - 0.8
     - tt
   * - gm_block
     - 3
     - 0.5
     - 0.2
     - ss_cold
   * - thd_floor
     - 3
     - 0.0
     - 0.0
     - ff_hot
   * - cmfb_block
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
     - 70
     - 173.8
     - 
     - 
