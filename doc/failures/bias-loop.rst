Bias loop through vbnc
======================

The first bias block took the input diode's cascode gate from vbnc, and vbnc came from a slave of vbp,
which came from the input diode. This was found by reading the netlist while an operating point of
the filter was failing (``trim_ac``, tt). That failure turned out to be the floating sampler
capacitor (see its note), so no simulation showed the loop itself misbehave.

Cause: a loop with a state in which the cascode is off and the 1 uA bench current charges the ibias
pin toward its compliance, which is a start-up hazard.

Fix: a stacked input diode (4u/4u under 4u/1u, both diode-connected) whose top node is the cascode
gate of the bias block's own NMOS slaves. No bias path now depends on its own output.
