Cascoded diodes out of saturation
=================================

With cascoded PMOS and NMOS diodes in the cell, no vbnc kept the NMOS diode cascode saturated at both
the current peak and the current trough of a 1.0 Vpp swing (-80 mV of margin at ff_hot, ``gm_dc``).

Cause: the composite current swings from 0.14 to 2.6 times its bias, so a diode cascode biased for one
end leaves the other end in triode.

Fix: plain diodes. The slaves stay cascoded, and the mirror error that the plain NMOS diode left is
removed by the vbnc stack (see the note on common-mode ripple).
