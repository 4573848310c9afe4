Cubic ratio moves when the pairs are split
==========================================

The drawn felbiquad_gm gave a cubic ratio of 0.094 at tt and 0.475 at ff_hot against 0.059 and 0.424
on the schematic. Both came from ``gm_dc`` through ``signoff sim`` on copies of the bench without its
device probes, extracted and schematic respectively. The transconductance moved by 0.4% only.

Cause: every composite pair is drawn as two common-centroid halves, so the main NMOS has 3 um fingers
instead of one 6 um finger and the auxiliary NMOS 0.5 um instead of 1 um. The narrow-width shift of
the threshold changes each pair's operating point, and with it the balance of the cubic terms. The
schematic had no way to see this. The main NMOS split alone gave 0.083 and 0.463 on the schematic.

Fix: ``ng=2`` on every device that is drawn as two halves, in felbiquad_gm and felbiquad_cmfb, which
keeps each device's w and l and passes LVS. The schematic then gives 0.094, 0.075 and 0.475 at tt,
ss_cold and ff_hot, equal to the extracted cell to three digits. The ff_hot figure is 5% under the
0.5 limit of ``gm_cubic``, so the auxiliary weight may need a new fit.
