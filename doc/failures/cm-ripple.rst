Common-mode ripple at twice the signal frequency
=============================================

At 1.0 Vpp and 1 kHz the 2 kHz common-mode ripple was 6.9 mV at node 1 and 5.5 mV at node 2, and THD
was -43.0 dBc (``thd``, tt, schematic).

Cause: the cross-mirror NMOS slave sat at about 0.55 V of vds against 0.9 V on its diode, so the two
mirror paths of each cell differed by about 0.6% and the square law's 2 kHz common-mode current did not
cancel. The ripple modulates the next cell's overdrive and appears as third harmonic.

Fix: vbnc is made by a stack of the cross mirror's diode and cascode at the slave current, so the
slave sits at the diode's own vds. The ripple fell to 0.96 mV and 0.62 mV and THD to -62.5 dBc
(``thd``, tt, schematic).
