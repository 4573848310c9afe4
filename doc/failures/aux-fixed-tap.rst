Auxiliary pair over-corrects at fast and hot
============================================

With vtune, vzero and vaux taken from the bias block and the DAC at each corner's own trimmed code,
row ``gm_cubic`` fails at ff_hot: the cubic ratio is 4.36 on the schematic and 3.70 with the cells
extracted, against 0.19 and 0.17 at tt and 0.10 at ss_cold (``gm_dc``, ``signoff sim ... gm_dc
--corner ff_hot,tt --schematic``, and the extracted ``signoff run ... --only spec`` on the same
design). The cell's own HD3 at 1.0 Vpp is -55.6 dBc with the auxiliary pair on and -67.7 dBc with it
off at ff_hot. The filter still meets its THD rows there (-48.9 dBc, extracted), because the
common-mode ripple sets most of it.

Cause: vaux is a fixed tap 64 units above the code 0 tap (96 above vzero), while the trimmed code
moves vtune, and with it the main pair's overdrive, by about +64 mV at ss (code 52) and -70 mV at ff
(code 9). At ff the main pair alone is nearly linear (g3 of -2.3e-8 A/V^3 against -1.2e-7 at tt), so
the fixed auxiliary pair adds more expansive cubic than the main pair has to cancel. Scaling the
auxiliary weight by a factor k, with the measured g3 of both pairs at each corner, meets the row at
tt only for k from 0.43 to 1.28 and at ff_hot only for k from 0.11 to 0.32. No single weight meets
both, so the weight was not changed.

Fix: vaux comes from a second 6-bit tree on the same rppd string, so it follows the code. It leads
the code's own vtune tap by 127 units at code 63, which is the old fixed tap, and the lead grows by
one unit for each code down to code 30 and by three units for each code below it (160 units at code
30, 250 at code 0). Near the typical code the auxiliary pair sits on the weak-inversion side of its
cubic peak, and it carries 0.7% of the cell's gm at code 30 and 4.5% at code 63 (tt). Only fast
process trims below code 30, and there the main pair is nearly linear (g3 of -4.1e-8 A/V^3 at
ff_hot's code 16 against -1.3e-7 at tt's code 35), so the steeper climb starves the auxiliary pair
to match it. The tree uses NMOS switches alone, because its taps stay below 1.2 V and full
transmission gates there made the operating points of ``gm_dc`` fail to converge at tt. The string
stays in unit resistors, because with each span between vaux taps drawn as one longer resistor a DC
deck that steps through codes, run outside the testbenches, took about seven times as many Newton
iterations per code. The string current, the vtune taps and the vtune tree are unchanged.

The figures below come from ``signoff sim signoff/felbiquad.toml gm_dc --corner tt,ss_cold,ff_hot
--schematic`` and from the same run with felbiquad_gm and felbiquad_cmfb extracted.

.. list-table::
   :header-rows: 1

   * - corner
     - view
     - trimmed code
     - vaux - vtune, V
     - cubic ratio
     - HD3 at 1.0 Vpp, dBc
   * - tt
     - schematic
     - 35
     - 0.484
     - 0.034
     - -82.9
   * - ss_cold
     - schematic
     - 53
     - 0.466
     - 0.042
     - -79.2
   * - ff_hot
     - schematic
     - 16
     - 0.575
     - 0.149
     - -78.5
   * - tt
     - extracted
     - 36
     - 0.481
     - 0.051
     - -79.3
   * - ss_cold
     - extracted
     - 53
     - 0.466
     - 0.040
     - -79.7
   * - ff_hot
     - extracted
     - 17
     - 0.567
     - 0.197
     - -75.7

At ff_hot the row holds for every code from 8 to 22 on the schematic (0.58 at code 24), so the
trimmed code has six codes of room. The gm at code 63 is unchanged (4.73, 4.77 and 4.55 uS at tt,
ss_cold and ff_hot) and the gm at code 0 falls from 3.09 to 2.88 uS at tt, so the trim range only
widens. The trimmed codes rise by 7 at tt, 3 to 4 at ss_cold and 10 at ff_hot, because the auxiliary
pair carries less current. ``trim_ac`` at tt gives 9975 to 9980 Hz extracted (9984 to 9989 Hz
before) and 9889 to 9895 Hz on the schematic (9904 to 9909 Hz before), and ``thd`` at tt gives -51.2
dBc extracted (-50.8 dBc before).

The 126 switches and 186 unit resistors that the vaux tree and the taller string add lengthen every
filter deck. ``thd`` at tt, extracted, took 380 s against 272 s for the design before, with the two
runs side by side on the same machine.

The planted vaux fault takes the vaux taps in string order, so each code gets its mirror code's tap.
It fails the row at ss_cold (0.99) and ff_hot (3.86 on the schematic, 3.43 extracted).
