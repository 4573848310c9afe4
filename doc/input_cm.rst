Input common-mode range
=======================

Each transconductor is a pseudo-differential pair without a tail, so its gm follows the common mode
of its own input. Gm1 sees the common mode that the driver applies at inp and inn. CMFB2 compares
node 2 with that same common mode (its reference pairs take inp and inn on their gates), so node 2,
and with it the inputs of Gm2 and Gm4, follow the driver. Gm1, Gm2 and Gm4 then move together, and
the passband gain Gm1 / Gm2 stays flat to first order. The input may be driven within 50 mV of the
common mode of pin vcm.

Results
-------

From the ``signoff run`` inside ``.ci/run`` on a clean clone of commit 9fb6e4e, with felbiquad_gm
and felbiquad_cmfb extracted and the other blocks from the schematic. ``gain_cm`` searches the code
with the input at vcm, as the tester trims, and then reads the 1 kHz gain from .ac at each offset,
with the running ADC sampler averaged.

.. list-table:: 1 kHz passband gain (dB) against input common-mode offset, ``gain_cm``
   :header-rows: 1

   * - corner
     - -50 mV
     - -25 mV
     - +25 mV
     - +50 mV
   * - tt
     - -0.0052
     - -0.0046
     - -0.0037
     - -0.0034
   * - ss_cold
     - -0.0066
     - -0.0059
     - -0.0047
     - -0.0042
   * - ff_hot
     - -0.0033
     - -0.0032
     - -0.0031
     - -0.0031

In the same run the passband gain from power-up (``function``) is -0.0041 and -0.0036 dB at -10 and
+30 mV (tt), THD at 1.0 Vpp (``thd``) is -77.5 and -79.2 dBc at -50 and +50 mV (tt), and the least
saturation margin over a 1.0 Vpp cycle (``headroom``) is 107.9 and 65.0 mV at -50 and +50 mV
(ss_cold). Node 2 follows the input: it sits 49.5 mV above vcm at +50 mV (a ``signoff sim`` of
``gain_cm`` on the schematic of be23168, tt). The +50 mV end takes 43 mV of the margin at ss_cold, where the output's
peak nears the PMOS slaves. ``make input-cm`` was not run again at every corner, and it stands in
``signoff/pending``.

Before CMFB2 followed the input
-------------------------------

With CMFB2 on vcm, Gm2 saw node 2 held at vcm, so an input common-mode offset changed the ratio
Gm1 / Gm2 and with it the passband gain, about 0.18 dB per 10 mV. The sweep below is from that
design.

Measurement, before
^^^^^^^^^^^^^^^^^^^

``make input-cm`` runs the ``function`` and ``thd`` testbenches through ``signoff sim`` at tt on the
schematic, with fixture parameter cmofs stepped from -50 mV to 50 mV in 5 mV steps. The tester drive
in the fixture is a buffered copy of pin vcm plus cmofs, with the differential tone on top, through
10 kOhm a side. Each run searches its own trim code with the offset applied, as the testbenches do at
zero offset. ``scripts/input_cm.py`` reads both logs, fails on any offset that printed no figure, and
finds the run of passing offsets around zero. ``make input-cm-table`` tabulates the last sweep again.

Results, before
^^^^^^^^^^^^^^^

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

The range then stated, and still held by row ``function_gain_input_cm``, was -10 mV to 30 mV, which
left 5 mV at each end of the measured range for the extracted core and for mismatch, which that
sweep did not include.
