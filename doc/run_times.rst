Run times
=========

The table gives the elapsed time of every testbench run in the ``signoff run`` of
``signoff/felbiquad.toml`` inside ``.ci/run`` on a clean clone of commit 4e2235a, as
``scripts/run_times.py build/signoff`` reads it from each run's command and log files. Each run is
one ngspice thread and eight ran side by side. For its first 12 minutes the machine also ran up to six
simulations of other jobs. The whole ``.ci/run`` took 3173 s (52.9 minutes) of wall time, against the
30 minutes of the plan, and the trim set its length: each corner's co-simulation took 31 to 32
minutes of analysis for 64,000 to 65,000 time points (29 to 30 ms a point). The strobe runs of
``doc/failures/trim-time-reversal.rst``, on the DAC before its vaux tree and with fewer runs beside
them, took 13 to 14 ms a point. The open item is in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - minutes, all runs
     - longest run, minutes
     - longest at
   * - trim
     - 3
     - 96.4
     - 32.6
     - ss_cold_temp_27_vdd_3.3
   * - thd
     - 13
     - 90.4
     - 9.6
     - tt
   * - function
     - 5
     - 40.8
     - 9.8
     - tt
   * - slicer
     - 8
     - 40.2
     - 12.0
     - ss_cold
   * - startup
     - 3
     - 27.7
     - 9.4
     - ff_hot
   * - trim_ac
     - 14
     - 22.3
     - 3.3
     - tt_temp_27_vdd_3.3_sample_2
   * - hold
     - 3
     - 8.1
     - 3.0
     - tt_temp_27_vdd_3.3
   * - headroom
     - 1
     - 6.7
     - 6.7
     - ss_cold
   * - power
     - 1
     - 6.3
     - 6.3
     - tt
   * - cmfb
     - 3
     - 6.1
     - 2.3
     - tt
   * - gm_dc
     - 3
     - 5.6
     - 2.6
     - tt
   * - noise
     - 3
     - 3.1
     - 1.2
     - tt
   * - gm_block
     - 3
     - 0.5
     - 0.2
     - ss_cold
   * - thd_floor
     - 3
     - 0.2
     - 0.1
     - tt
   * - cmfb_block
     - 3
     - 0.1
     - 0.0
     - ss_cold
   * - reset
     - 1
     - 0.0
     - 0.0
     - tt
   * - all
     - 70
     - 354.3
     - 
     - 
