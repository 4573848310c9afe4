Transconductance low at 0.8 uA
==============================

At the planned 0.8 uA a side the cell gave 3.27 uS against 4 uS (``gm_dc``, tt).

Cause: body effect (gmb about 0.23 gm) and, once it was added, the source resistor.

Fix: 1.08 uA a side with widths and lengths 1.5 times the first sizes. The four cells now draw about
17.8 uA against 13.3 uA in the first budget. The whole macro stays at 97.8 uW (``power``, tt).
