Crossings
=========

``make crossings`` runs each block's shortest testbench once at the corners where process, supply,
temperature and passives pull against each other. It is not part of CI. The corners beside ss_cold
are defined in ``scripts/crossings.toml``.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - vdd, vddl
     - temperature
     - passives
   * - ss_cold
     - ss
     - 3.0 V, 1.08 V
     - 0 C
     - wcs
   * - ff_hot_low
     - ff
     - 3.0 V, 1.08 V
     - 70 C
     - bcs
   * - ss_cold_fast_passives
     - ss
     - 3.0 V, 1.08 V
     - 0 C
     - bcs
   * - ff_hot_slow_passives
     - ff
     - 3.6 V, 1.32 V
     - 70 C
     - wcs

Results
-------

Every figure below comes from one ``make crossings`` run on commit 1afc2f0 (the balanced common mode,
C2 recentred on the averaged sampler), with felbiquad_gm and felbiquad_cmfb extracted from their
layouts and the other blocks from the schematic. ``trim_ac`` searches its code and reads its cutoff
at 27 C and 3.3 V with the corner's process and passives, as its rows do.

.. list-table::
   :header-rows: 1

   * - testbench, figure
     - ss_cold
     - ff_hot_low
     - ss_cold_fast_passives
     - ff_hot_slow_passives
   * - ``gm_block`` gm (uS)
     - 4.03
     - 3.86
     - 4.14
     - 3.77
   * - ``gm_block`` cubic ratio, ideal bias
     - 0.078
     - 0.462
     - 0.179
     - 0.052
   * - ``gm_block`` excess phase at 10 kHz (degrees)
     - 0.78
     - 0.88
     - 0.78
     - 0.88
   * - ``cmfb_block`` phase margin (degrees)
     - 78.0
     - 74.3
     - 75.5
     - 77.0
   * - ``cmfb_block`` common-mode error (mV)
     - -0.019
     - -0.045
     - -0.019
     - -0.042
   * - ``bias_dc`` vcm (V)
     - 2.167
     - 1.770
     - 2.131
     - 1.807
   * - ``bias_dc`` DAC step (mV)
     - 3.42
     - 2.86
     - 2.82
     - 3.47
   * - ``trim_ac`` code
     - 53
     - 16
     - 21
     - 46
   * - ``trim_ac`` cutoff, sampler averaged (Hz)
     - 9988
     - 10065
     - 9988
     - 9947
   * - ``slicer`` delay difference (ns)
     - 16.2
     - 23.6
     - 13.1
     - 27.4
   * - ``slicer`` hysteresis, smaller of the two (mV)
     - 2.60
     - 3.80
     - 2.60
     - 3.80
   * - ``slicer`` current on, larger (uA)
     - 1.68
     - 1.71
     - 1.68
     - 1.71
   * - ``slicer`` input capacitance, larger (fF)
     - 45.0
     - 44.2
     - 45.1
     - 44.1
   * - ``slicer`` kick on node 2 (mV)
     - 0.007
     - 0.009
     - 0.009
     - 0.008

No block stopped working at these corners, and every row of the five testbenches is met at each of
them. The closest figure is the cubic ratio at fast and hot with 3.0 V (0.462 against the 0.5 of row
``gm_cubic``), taken on ideal bias; on the chip's own bias the cubic ratio at ff_hot is
0.079 (``signoff sim`` of ``gm_dc`` on f7d7af1). The trimmed cutoffs lie within 9947 to 10065 Hz at the four crossings. The CMFB's static
common-mode error stays under 0.05 mV.
