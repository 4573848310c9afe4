Model common mode from a held node
==================================

The model's node common mode was first fitted with the node held at vcm: the block simulation of a
node's two cells and its CMFB, outputs on voltage sources, gave an even-order node current of
-6.8 nA/V2 against the node's own differential swing, and the cells' own even-order current against
their input was 1.2 nA/V2 (1.1 nA/V2 with the outputs swinging with the input). Both together come to
about 0.2 mV of 2 kHz ripple at 1.0 Vpp, where the filter's thd record at the same corner holds
2.64 mV at node 1 and 2.48 mV at node 2 (``thd``, tt, clean-clone CI run of a88a3ff, extracted
core). The model's THD would have read far better than the transistors'. These figures are from the
block decks run by hand at tt on the extracted cells; the model was not run end to end with them.

Cause: a dc sweep of the whole filter's differential input at tt moved the node common mode up by
5.2 mV at 0.49 V while the CMFB's output moved by 8 uV. The CMFB's sense pairs lose their gain at the
peaks of the swing, so the output stages' own balance sets the common mode there, and a node held
by a source hides exactly that. The same dc sweep showed the node resting 8.8 mV above vcm, which
raises the g1 of Gm2, Gm3 and Gm4 by 1.6%. Without that offset the model's cutoff read 9810.6 Hz
against the transistors' 9979.7 Hz, 1.69% low (``model``, tt).

Fix: the block deck leaves the node's common mode free (``rhold`` raised to 1e15 ohm), fits the rise
as a2 vo^2 + a4 vo^4, and hands the model the node currents g_cm a2 and g_cm a4 and the rest offset
``cm_rest``. The free node in the block deck then rose by the same 5.3 mV at 0.5 V as the filter.
``model`` at tt read -50.76 dBc against -51.23 dBc before the rest offset went in, and -51.33 dBc
and a cutoff 0.05% off after it.
