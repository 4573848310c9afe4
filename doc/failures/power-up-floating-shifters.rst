Power-up stalled by floating trim shifters
==========================================

In the clean-clone CI run of commit c5fa506, ``function`` stopped at ss_cold with "Timestep too
small" 4.2 us into the power-up ramp, at node ibias (extracted core). tt and ff_hot ran through.
``signoff sim signoff/felbiquad.toml function --corner ss_cold`` stopped at the same point
(4.206 us, trimmed code 50), and so did the deck run by hand in ngspice.

Cause: the testbench ramped the bench current from zero together with the supply. The current
charges the 1 pF at the ibias pin, and at ss_cold the input stack of the bias needs about 1.7 V, so
the bias mirror started only about 6 us into the 10 us ramp. Until then vbp followed vdd, the 50 nA
pull-ups of the trim level shifters were off, and every shifter whose bit was low had a floating
output. At 4.2 us (vdd 1.26 V) the inverter behind bit 0's shifter, with its input floating at
0.40 V, switched the 64 gates of its tree level while the string carried no current and the tree
nodes floated. Newton iteration on that step returned NaN at every node, which ngspice reports at
ibias only because ibias is the first node that it checks (``set ngdebug`` shows the NaN). Every
shorter step tried after it returned NaN as well, so the step fell to its floor.

The failure depends on the code and on the time steps. Over all 64 codes at ss_cold, with the rest
of the deck unchanged, codes 2 and 50 stopped, both at 4.2 us, and both with bits 0 to 3 at 0010.
In a deck cut down to the bias and the DAC, with trtol loosened to 7, the ramp still failed, and it
ran through with either the shifters or the tree taken out. The latches that first stalled this
ramp also needed the shifters and the tree together (see Power-up transient stalled).

Fix: ``function`` turns the bench current on before the supply ramps, as a tester does. The input
stack then sits at its working point before the ramp starts, vbp stays below vdd from the start,
and the shifter pull-ups conduct as soon as the supply can drive them. At code 50 bb0 rises with
vdd and b0 never passes 0.4 V, so no tree level switches on floating gates during the ramp. All
64 codes then ran through the ramp at ss_cold, and ``signoff sim signoff/felbiquad.toml function``
met its rows at all three corners on the extracted core (ss_cold: -0.134 dB passband gain, 23.05 dB
attenuation at 40 kHz).

trtol=1 stays. With the default of 7 the ramp still stopped near 1.8 us (vdd 0.55 V), with the
bench current on or ramped, before any shifter could switch. ``startup`` keeps the bench current
ramped from zero, since it shows start-up from every node at 0 V, and its codes 0, 32 and 63 run
through at every corner.
