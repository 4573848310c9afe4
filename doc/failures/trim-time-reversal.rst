Trim co-simulation stopped by a time reversal
=============================================

In the clean-clone CI run of commit c5fa506, the first with the redesigned slicers, ``trim`` gave no
figure at any corner. Each run stopped with "time reversal in Icarus Shim VPI", then "Timestep too
small" at node trim2, and the measurements at 3.08 ms found nothing. The same testbench had run
through at all three corners on the extracted core with the slicers' first cut.

The reversals fall at 0.373, 0.775, 1.177, 1.578 and 1.977 ms, 0.4 ms apart, which are the times
at which the engine moves to its next code. Driving the trim bits in 20 ns instead of 2 ns let all
three corners run to the end, but the reversals stayed (one to six a run, 5 to 69 ns each), and
the testbench refuses any run whose log holds an error line. A 150 ns output delay on d_cosim
instead stopped at 0.777 ms at ff_hot with "Timestep too small" at node trim3.

Cause: d_cosim cannot take back a time step, as its source states. When the engine changes a trim
bit inside an analog step that ngspice has already solved, d_cosim cuts the step back to the
change and ngspice solves it again. If ngspice then takes a shorter step than the cut (after a
rejected iteration, for example), the analog time falls behind the time that Icarus has already
reached. Every change of the trim bits is exposed to this, so the first slicers passed by chance of
their time steps.

Fix: the Verilog wrapper ``felbiquad_trim_cosim`` hands the trim bits, done and fail to the deck
only at 20 us strobes, and the deck sets an analog breakpoint 0.5 ns after each strobe. Every change
then reaches d_cosim within its 1 ns output delay of an analog time point, so no step is ever cut.
The strobe delays a code change by 20 us at most, inside the two settling periods. The trim bits
keep their 20 ns edges, and ``make trim-cosim`` runs the same strobe and breakpoints.

With the strobe, a copy of the testbench on the extracted core ran the whole search at tt, ss_cold
and ff_hot with no reversal and no warning from d_cosim. It returned codes 27, 42 and 13, with
cutoffs of 9851, 9815 and 9887 Hz (82,138, 79,179 and 82,148 time points). With the step limit
raised from 100 to 200 ns and the run cut from 3.1 to 2.85 ms, the same three codes came back with
63,666, 60,981 and 63,424 time points. The testbench then ran 2.9 ms with a 200 ns step limit,
and runs it now with 500 ns (failure note "CI over its 30 minutes").

In the clean-clone CI run of commit 4e2235a, with the vaux tree in the DAC, the testbench ran at all
three corners with no reversal: codes 34, 52 and 16, cutoffs 9828 to 9832, 9801 to 9807 and 9937 to
9941 Hz (extracted core).
