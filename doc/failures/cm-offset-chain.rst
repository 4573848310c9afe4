Node common mode 8 to 11 mV above vcm
=====================================

With no signal both integrator nodes sat 8.1, 8.8 and 10.8 mV above vcm (ss_cold, tt, ff_hot,
extracted core of ed75126). The cmfb's sense pairs compress at the 0.25 V peaks of each side, so the
offset grew twice a cycle into about 2.5 mV of 2 kHz ripple at 1.0 Vpp, which Gm2 turns into third
harmonic through its input common mode. The filter's THD of -51.2 dBc at tt was this ripple, not the
cells' cubic term, and the same offset cost 0.15 dB of passband gain.

Cause: the fixed sources (8.7u/16u, uncascoded) copied the 4u/4u vbp diode at another length and
drain voltage, while the sinks took a current that came through five more copies, each with its own
unit, finger count or drain voltage (the vbtail branch, a one-finger diode against two-finger tails,
the summing slave at 2.4 V against its diode's 0.9 V, the sinks at the node against their diode's
0.8 V). The sources delivered about 32 nA a side more than the sinks took at balance.

Fix: the vbp diode is two units of the fixed source with the fixed source's cascode, so every fixed
source carries exactly half of it. The vbtail branch is one such unit into a stack of the tail unit
and the tail-cascode unit, and each tail is cascoded so that it sits at the diode's drain voltage.
Both halves of each cmfb pair drain into equal pmos diodes. The summing diode and its slave, and the
sink reference and the four sinks, are copies of one unit each, every copy with its diode's cascode.
The static common mode is 0.009, 0.11 and -0.08 mV (tt, ss_cold, ff_hot, ``cm.sp`` transient on the
schematic), and THD at 1.0 Vpp is -80.3, -84.5 and -77.9 dBc with 0.03 to 0.16 mV of ripple
(``thd``, extracted core, ``signoff sim`` of be23168).

A first attempt drove the fixed sources from the reference halves of the cmfb pairs (a push-pull
output, or a third tail as a replica). Both balance exactly, but the whole filter then had no
operating point in ngspice at any corner: Newton, both gmin stepping methods, source stepping and the
transient operating point all failed, while a transient from a supply ramp settled at 0.02 mV. The
operating point was found only with every node of the cells and the dac given as a nodeset. A gate of
the fixed sources on any net other than vbp failed the same way, so the fixed sources stay on vbp and
vbp is built from their unit.
