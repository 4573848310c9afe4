Second harmonic from the CMFB tails
===================================

With five fixed-seed mismatch samples at ss_cold the worst THD was -42.0 dBc (sample 4, HD2
-43.4 dBc, common-mode ripple 5.6 mV), from ``thd`` through ``signoff sim`` on the schematic.

Cause: ``scripts/match_groups.py`` reran the worst samples with the kit's mismatch switched off
(``mm_ok=0``) on every device outside one group. The CMFB tails alone gave -41.3 and -41.5 dBc on
samples 4 and 1, the cells' PMOS mirrors -53.0 dBc, their NMOS mirrors -58.5 dBc and every other group
less. A tail mismatch makes the amplifier read part of the differential swing as common mode, and
the sinks it drives inject that at the signal frequency into both sides of a node, where the next
cell's mismatch turns it into second harmonic. The tails were 2 um by 4 um, about 14 mV of threshold
sigma.

Fix: both tails of each CMFB amplifier and the vbtail diode that they copy are 8 um by 16 um (128 um2,
3.5 times less sigma), drawn as two interdigitated halves. The cells' mirrors were left at their size
because more area would bring their poles under 1 MHz. The worst of the same five samples is now
-48.9 dBc (HD2 -58.0 dBc), ``thd`` at ss_cold, schematic.
