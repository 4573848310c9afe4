Input common-mode range
=======================

Each transconductor is a pseudo-differential pair without a tail, so its gm follows the common mode
of its own input. Gm1 sees the common mode that the driver applies at inp and inn, while Gm2 sees
node 2, which the CMFB holds at vcm. An input common-mode offset from pin vcm therefore changes the
ratio Gm1 / Gm2 and with it the passband gain. The input must be driven at the common mode of pin
vcm, and the range below is the offset that the driver may add.

The range is the set of offsets over which the 1 kHz passband gain stays within the specification's
function_typical limits of -0.5 to 0.5 dB and the THD at 1.0 Vpp stays at or below -40 dBc. The
gain is judged as printed, not against its value at zero offset.

Measurement
-----------

``make input-cm`` runs the ``function`` and ``thd`` testbenches through ``signoff sim`` at tt on the
schematic, with fixture parameter cmofs stepped from -50 mV to 50 mV in 5 mV steps. The tester drive
in the fixture is a buffered copy of pin vcm plus cmofs, with the differential tone on top, through
10 kOhm a side. Each run searches its own trim code with the offset applied, as the testbenches do at
zero offset. ``scripts/input_cm.py`` reads both logs, fails on any offset that printed no figure, and
finds the run of passing offsets around zero. ``make input-cm-table`` tabulates the last sweep again.

Results
-------

Schematic, tt, ``make input-cm`` on commit cdca054, whose top level had no slicers yet. The gain
error is taken against the gain at zero offset.

.. list-table:: passband gain and THD against input common-mode offset
   :header-rows: 1

   * - offset (mV)
     - code
     - gain (dB)
     - gain error (dB)
     - THD (dBc)
   * - -50
     - 30
     - -1.1338
     - -0.9572
     - -57.22
   * - -45
     - 30
     - -1.0333
     - -0.8567
     - -56.42
   * - -40
     - 30
     - -0.9339
     - -0.7573
     - -55.66
   * - -35
     - 30
     - -0.8355
     - -0.6589
     - -54.93
   * - -30
     - 30
     - -0.7382
     - -0.5616
     - -54.25
   * - -25
     - 29
     - -0.6473
     - -0.4707
     - -53.57
   * - -20
     - 29
     - -0.5512
     - -0.3746
     - -52.95
   * - -15
     - 29
     - -0.4561
     - -0.2795
     - -52.36
   * - -10
     - 29
     - -0.3619
     - -0.1853
     - -51.80
   * - -5
     - 29
     - -0.2688
     - -0.0922
     - -51.26
   * - 0
     - 29
     - -0.1766
     - 0.0000
     - -50.76
   * - 5
     - 29
     - -0.0854
     - 0.0912
     - -50.27
   * - 10
     - 29
     - 0.0049
     - 0.1815
     - -49.81
   * - 15
     - 29
     - 0.0943
     - 0.2709
     - -49.36
   * - 20
     - 29
     - 0.1827
     - 0.3593
     - -48.93
   * - 25
     - 29
     - 0.2703
     - 0.4469
     - -48.52
   * - 30
     - 29
     - 0.3570
     - 0.5336
     - -48.12
   * - 35
     - 29
     - 0.4427
     - 0.6193
     - -47.73
   * - 40
     - 29
     - 0.5277
     - 0.7043
     - -47.36
   * - 45
     - 29
     - 0.6118
     - 0.7884
     - -46.99
   * - 50
     - 29
     - 0.6950
     - 0.8716
     - -46.64

The input common-mode range is -15 mV to 35 mV about pin vcm. The gain sets both ends, with a slope
of about 0.18 dB per 10 mV. Linear interpolation between the sweep points puts the -0.5 dB crossing
near -17 mV and the 0.5 dB crossing near 38 mV, but only the sweep points are stated. The range is not
centred on zero because the gain at zero offset is already -0.18 dB. THD stays at or below -46.6 dBc
over the whole sweep, so it limits neither end. Only tt was run.

The two ends and zero offset were run again through ``signoff sim`` on the schematic of the tree
at commit 19b273c, with the slicers in the top level and held off. The gain came out the same to
four decimals (-0.4561 dB at -15 mV, -0.1766 dB at zero, 0.4427 dB at 35 mV).
With felbiquad_gm and felbiquad_cmfb simulated from their extracted layouts and the other blocks
from their schematics, the same three runs gave -0.4573, -0.1779 and 0.4451 dB.

The range stated in the README and held by row ``function_gain_input_cm`` is -10 mV to 30 mV, which
leaves 5 mV at each end of the measured range for the extracted core and for mismatch, which this
sweep did not include.
