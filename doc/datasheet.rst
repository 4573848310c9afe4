felbiquad datasheet
===================

felbiquad is a hard macro on IHP SG13G2 that band-limits a neural-recording channel ahead of its SAR
ADC. It is a fully differential second-order Butterworth gm-C low-pass with a 10 kHz cutoff, built
from 3.3 V sg13_hv MOS, and it holds THD at 1.0 Vpp differential under -40 dBc within 150 uW. The
cutoff is trimmed once in production by a 6-bit code.

The input pair drives transconductor Gm1 into integrator node 1, where the capacitor C1 and the
first CMFB amplifier, which holds it at pin vcm, sit. Gm3 carries node 1 into node 2, which holds C2
and the second CMFB amplifier and is itself the output. The second CMFB holds node 2 at the input's
own common mode, so the passband gain does not follow the driver's common mode. Gm2 feeds node 2 back into node 1 with inverted sign, and Gm4
damps node 2 on itself. Each transconductor is a tail-less pseudo-differential pair of composite
NMOS-PMOS transistors, and an auxiliary pair biased between weak and strong inversion cancels its
cubic term. A cascode bias mirror runs from the 1 uA bench current at pin ibias and makes vcm and the
cascode biases. A 6-bit rppd resistor-string DAC sets the PMOS gate voltage of every composite pair,
and so the cutoff. Two slicers, powered only while trim_en is high, turn the input pair and node 2
into the logic signs in_sign and out_sign for the trim engine ``felbiquad_trim``, which is
synthesizable logic on the chip's 1.2 V supply outside the macro.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - pin
     - direction
     - function
   * - vdd, vss
     - supply
     - analog supply and ground
   * - vddl
     - supply
     - 1.2 V logic supply of the slicers' output stages
   * - inp, inn
     - in
     - differential input, driven at the common mode of pin vcm
   * - outp, outn
     - out
     - differential output, integrator node 2 without a buffer
   * - vcm
     - out
     - common-mode reference from the bias replica, high impedance, for the input driver
   * - ibias
     - in
     - 1 uA bias current into the pin
   * - trim0 to trim5
     - in
     - cutoff code at vddl levels, trim0 the least significant bit, a higher code a higher cutoff
   * - trim_en
     - in
     - vddl level, high to power the slicers during trim, low in use
   * - in_sign
     - out
     - vddl level, high while inp is above inn, low while trim_en is low
   * - out_sign
     - out
     - vddl level, high while outp is above outn, low while trim_en is low

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 24

   * - condition
     - min
     - typical
     - max
     - unit
   * - supply vdd
     - 3.0
     - 3.3
     - 3.6
     - V
   * - logic supply vddl
     - 1.08
     - 1.2
     - 1.32
     - V
   * - temperature
     - 0
     - 27
     - 70
     - C
   * - bias current into ibias, temperature-independent
     -
     - 1
     -
     - uA
   * - input common mode, against pin vcm
     - -50
     -
     - 50
     - mV
   * - input amplitude for the THD figure
     -
     - 1.0
     -
     - Vpp differential
   * - output load, ADC sampler a side
     -
     - 1
     -
     - pF

The testbenches drive the input through 10 kOhm a side and load each output with the ADC's sampler, a
kit MOS switch that tracks for half of each 40 kS/s period into 1 pF and resets to vcm while it holds.
The trim code on trim0 to trim5 must be static in use.

Results
-------

Every figure in the table comes from the ``signoff run`` inside ``.ci/run`` on a clean clone of
commit 9fb6e4e (the clean-clone CI run of 9fb6e4e), whose ``values.csv`` and ``table.md``
``scripts/datasheet.py`` reads. The filter testbenches search their
code at 27 C and 3.3 V with the corner's process and passives, then hold it at the corner's
temperature and supply. The worst figure is the one with the least margin to its limit, and the
next column gives its corner, mismatch sample and conditions. The source column says how the circuit was simulated.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - source
     - circuit
   * - extracted core
     - every felbiquad_gm and felbiquad_cmfb instance from its extracted layout (capacitance only), with
       the bias block, the DAC, the slicers and the capacitors from their schematics and estimated wire
       loads
   * - schematic
     - a block testbench that holds no drawn cell
   * - model
     - the real-number model, or the logic's testbench around it
   * - logic
     - the trim engine's RTL in Icarus, or its routed layout

A stretch row is printed and gates nothing. A row marked open stands on the project's pending list,
or was not measured in this run, and the reason is given beside it.

.. include:: datasheet_results.rst

Power
-----

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - mode
     - supply power, tt
     - basis
   * - in use, trim_en low, 1.0 Vpp at 1 kHz
     - 106.8 uW
     - row ``power`` of the clean-clone CI run of 9fb6e4e, extracted core
   * - trim, trim_en high, 1.0 Vpp at 10 kHz
     - 113.9 uW
     - ``trim_supply_uw``, which the ``power`` testbench prints beside its row, in the same run, over
       0.1 to 0.3 ms with both slicers on

Both figures count vdd, vddl and the 1 uA bench current at the voltage of pin ibias.

Input common-mode range
-----------------------

The input must be driven within 50 mV of the common mode of pin vcm. Each transconductor's gm
follows its own input common mode, and the second CMFB holds node 2 at the input's common mode, so
Gm1, Gm2 and Gm4 follow the driver together and the passband gain stays flat. Over that range the
1 kHz gain stays within -0.007 to -0.003 dB at every corner (row ``gain_input_cm_wide``), THD at
1.0 Vpp at or below -77.5 dBc at tt (row ``thd_input_cm``) and the least saturation margin at 65.0 mV
or more at ss_cold (row ``headroom_input_cm``), all in the clean-clone CI run of 9fb6e4e on the
extracted core (see Input common-mode range, Results).

Trim procedure
--------------

The cutoff is trimmed once per part at 27 C and 3.3 V. The engine finds the code at which the output
lags a 10 kHz input by 90 degrees. The lag is 90 degrees at the filter's natural frequency whatever
its Q, and at the Butterworth Q that frequency is the -3 dB cutoff.

1. Connect in_sign and out_sign to the engine's inputs of the same names, and the engine's
   ``trim[5:0]`` to trim0 to trim5 through the register that holds the code in use.
2. Drive trim_en high. The slicers power up and draw about 1.7 uA each.
3. Apply a 10 kHz sine of 1.0 Vpp differential to inp and inn at the common mode of pin vcm, within
   the input common-mode range above. outp and outn must not be probed during trim, because a probe's
   capacitance on node 2 would shift the trimmed cutoff.
4. Clock the engine's clk at 2.5625 MHz from the same reference as the tone, so that a tone period is
   exactly 256.25 clocks, and release rst_n.
5. Pulse start. A rising edge begins the search with code 32 on the trim pins.
6. Wait for done or fail. The engine measures seven codes, one for each bit and the second code of the
   final pair, each over SETTLE + MEASURE tone periods (2 + 4 in production) plus the wait for the next
   rising input edge. A trim therefore takes about 4.3 ms.
7. On done, read ``trim[5:0]``, store it in the code register, and drive trim_en low.

Fail means that the engine could not accept a code, and the trim pins return to code 32. It is
asserted when either sign shows no rising edge for two tone periods (no tone, trim_en low, a stuck
slicer or a wrong clock), when the last two codes do not straddle -90 degrees within an eighth of a
tone period (each may miss it by two counts, the reading's own spread), or when code 0 or 63 misses
the target by more than two counts on its far side. The last two cases mean that the part's cutoff lies
outside the range that the code can reach, or that the phase reading was corrupted. After a fail the
tone, the clock and trim_en should be checked and the trim run once more. A part that fails again
cannot be trimmed into the specification's +-3% and is rejected. The engine's states, parameters and
tests are described in Trim.

Curves
------

.. figure:: plot_trim_cutoff.png

   Cutoff at 27 C and 3.3 V after trim, from rows ``trim_cutoff``, ``trim_cutoff_mismatch`` and
   ``trim_cutoff_mismatch_corners`` of the clean-clone CI run of 9fb6e4e, extracted core. Filled
   points are the production trim through the slicers with the engine under co-simulation (MEASURE =
   2), open points the code nearest -90 degrees by ``.ac`` over fixed-seed mismatch samples. Each
   cutoff is read with the running ADC sampler's averaged load. The dashed lines are the
   specification's limits.

.. figure:: plot_response.png

   Differential gain at tt at codes 0, 16, 32, 48 and 63 and at the trimmed code, ``.ac`` with the
   running sampler's averaged load. From testbench ``curves_response`` of the make curves run on the design of
   9fb6e4e, extracted core.

The table gives the -3 dB cutoff of each code at each corner from the same run. Every code is held at
the corner's own temperature and supply, so the trimmed line shows the cutoff of the code found at
27 C and 3.3 V after it has moved with temperature and supply, which row ``held_cutoff`` bounds.

.. include:: datasheet_tuning.rst

.. figure:: plot_noise.png

   Input-referred noise density at the trimmed code, from ``.noise`` in testbench ``curves_noise`` of
   the make curves run on the design of 9fb6e4e, extracted core. The sampler is held tracking, so its
   sampled noise is not included and the curves are an estimate from ``.noise``. Their integral from
   1 Hz to 10 kHz is row ``noise``.

.. figure:: plot_thd_amplitude.png

   THD at 1 kHz against the differential input amplitude at each corner's trimmed code, from the
   real-number model (``make model-thd-sweep`` on the parameter files that ``make model-params``
   wrote from the extracted core). At 1.0 Vpp the model reads 10.2 dB less distortion than the
   transistors at tt and lies 2.8 dB (ss_cold) and 3.0 dB (ff_hot) from them (row ``model_thd``,
   unmet at tt and ff_hot, testbench ``model`` in the clean-clone CI run of 9fb6e4e, model against
   extracted core), so at tt the curve understates THD. Above 1.0 Vpp it extrapolates fits made over
   +-0.5 V. The dashed line is the specification's limit.

Area
----

felbiquad_gm and felbiquad_cmfb are measured by the bounding boxes of their drawn cells in
``build/layout``, read with KLayout. The integrating capacitors count the w x l of every cap_cmim in
the schematic, without spacing. The bias block, the DAC and the slicers are not drawn, so their
area is an estimate: their device area (w x l of every transistor, resistor and capacitor) scaled by
the ratio of bounding box to device area of the two drawn cells. The total leaves out the wiring
between blocks and the macro's boundary.

.. include:: datasheet_area.rst

Layout
------

.. figure:: layout_gm.png

   felbiquad_gm as drawn, both composite pairs common-centroid (``make layout-plots``).

.. figure:: layout_cmfb.png

   felbiquad_cmfb as drawn, both differential pairs common-centroid with interdigitated tails
   (``make layout-plots``).
