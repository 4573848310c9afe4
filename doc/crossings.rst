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

Every figure below comes from ``make crossings`` as two ``signoff sim scripts/crossings.toml`` runs
(the slicer's run after its redesign), with felbiquad_gm and felbiquad_cmfb extracted from their
layouts and the other blocks, the slicer among them, from the schematic. ``trim_ac``
searches its code at 27 C and 3.3 V with the corner's process and passives and then reads the cutoff
at the corner's own temperature and supply, so its figure includes the hold drift that row ``hold``
bounds at 15%.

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
     - 0.050
   * - ``gm_block`` excess phase at 10 kHz (degrees)
     - 0.78
     - 0.88
     - 0.78
     - 0.88
   * - ``cmfb_block`` phase margin (degrees)
     - 86.8
     - 85.8
     - 86.1
     - 86.6
   * - ``cmfb_block`` common-mode error (mV)
     - 7.3
     - 5.4
     - 7.3
     - 5.6
   * - ``bias_dc`` vcm (V)
     - 2.160
     - 1.765
     - 2.124
     - 1.802
   * - ``bias_dc`` DAC step (mV)
     - 3.40
     - 2.85
     - 2.81
     - 3.46
   * - ``trim_ac`` code
     - 50
     - 7
     - 11
     - 44
   * - ``trim_ac`` cutoff held at the corner (Hz)
     - 10310
     - 9478
     - 10316
     - 9325
   * - ``slicer`` delay difference (ns)
     - 16.6
     - 24.0
     - 13.3
     - 27.6
   * - ``slicer`` hysteresis, smaller of the two (mV)
     - 2.75
     - 4.05
     - 2.85
     - 3.85
   * - ``slicer`` current on, larger (uA)
     - 1.66
     - 1.68
     - 1.66
     - 1.69
   * - ``slicer`` input capacitance on (fF)
     - 44.9
     - 44.0
     - 44.9
     - 43.9
   * - ``slicer`` kick on node 2 (mV)
     - 0.007
     - 0.008
     - 0.009
     - 0.008

No block stopped working at these corners, and every slicer row is met at each of them. The
closest figure is the cubic ratio at fast and hot with 3.0 V (0.462 against the 0.5 of row
``gm_cubic``), taken on ideal bias. On the chip's own bias the same row already fails at ff_hot (see
``signoff/pending``), so this corner adds no new case and no row was added for it. The held cutoff moves by
-6.8% at ff_hot_slow_passives and +3.2% at ss_cold_fast_passives, inside the 15% of row ``hold``.
The ``trim_ac`` figures were run again after C2 was recentred (77 um sides), and the other blocks
do not depend on C2.
