Sampler capacitor floating with the switch off
==============================================

The ``trim_ac`` testbench failed its operating point when the ADC sampler was set off.

Cause: with the track switch off the reset switch was off too, so the sampling capacitor had no DC
path.

Fix: the sampler model holds the reset switch on whenever the track switch is held off, as the ADC
does while holding.
