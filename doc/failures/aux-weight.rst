Auxiliary pair barely moves the filter's THD
============================================

``make aux-sweep`` ran ``thd`` at tt on copies of the tree with the auxiliary pair cut off (its PMOS
gates at vdd), at the design weight and at four times it. THD was -53.2, -55.5 and -50.0 dBc
(schematic), although one cell's cubic coefficient falls twentyfold with the pair on (``gm_dc``).

Cause: at 1 kHz Gm2 sees nearly the same signal as Gm1, so their cubic currents largely cancel at
node 1, and what remains of the filter's HD3 follows the 1.4 to 2 mV of 2 kHz common-mode ripple left
at the nodes rather than the cells' cubic term.

Fix: none yet. The cancellation is held by the project row ``gm_cubic`` on one cell, and the ripple is
the next thing to lower.
