Auxiliary pair over-corrects at fast and hot
============================================

With vtune, vzero and vaux taken from the bias block and the DAC at each corner's own trimmed code,
row ``gm_cubic`` fails at ff_hot: the cubic ratio is 4.36 on the schematic and 3.70 with the cells
extracted, against 0.19 and 0.17 at tt and 0.10 at ss_cold (``gm_dc``, ``signoff sim ... gm_dc
--corner ff_hot,tt --schematic``, and the extracted ``signoff run ... --only spec`` on the same
design). The cell's own HD3 at 1.0 Vpp is -55.6 dBc with the auxiliary pair on and -67.7 dBc with it
off at ff_hot. The filter still meets its THD rows there (-48.9 dBc, extracted), because the
common-mode ripple sets most of it.

Cause: vaux is a fixed tap 64 units above vzero, while the trimmed code moves vtune, and with it the
main pair's overdrive, by about +64 mV at ss (code 52) and -70 mV at ff (code 9). At ff the main pair
alone is nearly linear (g3 of -2.3e-8 A/V^3 against -1.2e-7 at tt), so the fixed auxiliary pair adds
more expansive cubic than the main pair has to cancel. Scaling the auxiliary weight by a factor k,
with the measured g3 of both pairs at each corner, meets the row at tt only for k from 0.43 to 1.28
and at ff_hot only for k from 0.11 to 0.32. No single weight meets both, so the weight was not
changed.

Fix: none yet. vaux must follow the code, for example from a second tree that picks the tap a fixed
number of units above vtune, or from a level shift off vtune. The row stays in ``signoff/pending``
with its figure, and the planted vaux fault, which needs the row to pass on the clean design, stays
there with it.
