Run times
=========

The table gives the elapsed time of every testbench run in the ``signoff run`` of
``signoff/felbiquad.toml`` inside ``.ci/run`` on a clean clone of commit c5fa506, as
``scripts/run_times.py build/signoff`` reads it from each run's command and log files. Each run is
one ngspice thread. The machine had 8 cores and ran two other simulation jobs beside CI, so every
figure is longer than on an idle machine. The three trim runs ended early with the error listed in
``signoff/pending`` (0.37 to 1.58 ms of the 3.1 ms trim), so their full length is not in the table.
The trim pilot on the extracted core, run alone before it with the slicers' first cut, took 1374 s
of analysis for 77,915 time points at tt, against 993 s on the schematic.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - minutes, all runs
     - longest run, minutes
     - longest at
   * - thd
     - 13
     - 64.0
     - 5.8
     - ff_hot
   * - function
     - 5
     - 49.0
     - 13.5
     - tt
   * - trim
     - 3
     - 44.3
     - 25.8
     - ss_cold_temp_27_vdd_3.3
   * - startup
     - 3
     - 21.4
     - 7.8
     - ff_hot
   * - trim_ac
     - 14
     - 16.7
     - 1.7
     - tt_temp_27_vdd_3.3_sample_4
   * - slicer
     - 8
     - 13.4
     - 3.4
     - ss_cold
   * - gm_dc
     - 3
     - 5.1
     - 2.4
     - ff_hot
   * - power
     - 1
     - 3.7
     - 3.7
     - tt
   * - headroom
     - 1
     - 3.6
     - 3.6
     - ss_cold
   * - hold
     - 3
     - 3.5
     - 1.3
     - tt_temp_27_vdd_3.3
   * - cmfb
     - 3
     - 2.5
     - 0.9
     - ss_cold
   * - noise
     - 3
     - 1.7
     - 0.7
     - tt
   * - gm_block
     - 3
     - 0.6
     - 0.3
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
     - tt
   * - reset
     - 1
     - 0.0
     - 0.0
     - tt
   * - all
     - 70
     - 229.7
     -  
     -  

The whole ``.ci/run`` took 36 minutes of wall time, over the 30 minutes it must fit in. The thd
record was cut from 4 ms to 2.5 ms and the power record from 2 ms to 1.5 ms before this run, each
giving the same figure as before. ``function`` and ``startup`` start from power-up on the extracted
core and are the next decks to shorten.
