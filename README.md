# felbiquad

felbiquad is a fully differential second-order Butterworth gm-C low-pass with a 10 kHz cutoff and a
6-bit production trim, built on IHP SG13G2 with 3.3 V sg13_hv MOS for 3.0 to 3.6 V and 0 to 70 C. It
drives the SAR ADC of a neural-recording channel. Each of its four transconductors is a tail-less
pseudo-differential pair of composite NMOS-PMOS transistors, whose auxiliary pair, biased between weak
and strong inversion, cancels the main pair's cubic term by direct addition. A differential-difference
CMFB amplifier holds each integrator's common mode, a cascode bias mirror runs from a 1 uA bench
current, and an rppd resistor-string DAC sets the PMOS gate voltage of every composite pair, and with
it the cutoff. A second tree on the same string biases the auxiliary pairs. Its lead over the first
grows toward low codes, where fast process trims and the main pair is nearly linear, so the
auxiliary pair cancels the cubic term at every trimmed code.

```
 inp/inn --[gm1]--+-- n1: c1, cmfb1 --[gm3]--+-- outp/outn --> adc sampler, 1 pf a side
                  |                          |
                  +--[gm2]<-- out (inverted) +--[gm4]<-- out (inverted, damping)
 ibias 1 ua --> [bias: cascode mirror, replica composite] --> vcm, vbp, vbpc, vbnc, vbtail
 trim[5:0], 1.2 v --> [dac: level shifters, rppd string, vtune and vaux trees] --> vtune, vzero, vaux
 inp/inn, outp/outn --> [two slicers, on while trim_en] --> in_sign, out_sign, 1.2 v
```

## Pins

| pin | function |
|---|---|
| vdd, vss | 3.0 to 3.6 V supply and ground |
| inp, inn | differential input, to be driven at the common mode of pin vcm |
| outp, outn | differential output, integrator node 2 itself, no buffer |
| vcm | input common-mode reference from the bias replica, high impedance |
| ibias | 1 uA bench current into the pin |
| trim0 to trim5 | trim code at 1.2 V logic levels, trim0 the least significant bit |
| vddl | 1.2 V logic supply (1.08 to 1.32 V) of the slicers' output stages |
| trim_en | high during trim: powers the two slicers up; low in use, when they draw under 1 nA |
| in_sign | input slicer, high while inp is above inn, at vddl levels; low while trim_en is low |
| out_sign | node-2 slicer, high while outp is above outn, at vddl levels; low while trim_en is low |

## Results

felbiquad_gm and felbiquad_cmfb are drawn (`make layout`, `doc/layout_gm.png`, `doc/layout_cmfb.png`)
and every instance of them in the filter is simulated from its extraction with parasitic
capacitance. The bias block, the DAC and the slicers are schematic with estimated wire loads. Every
figure below comes from the `signoff run` inside `.ci/run` on a clean clone of commit ed75126, at
the code each testbench finds at 27 C and 3.3 V with the corner's process and then holds at the
corner's temperature and supply, and every row of the filter, the model and the trim engine is met
(`SIGNOFF PASS` on all three configurations). The whole `.ci/run` took 31.6 minutes of wall time on
8 cores against the 30 minutes the specification aims at, so the run time stands in
`signoff/pending` (`doc/run_times.rst`, failure note "CI over its 30 minutes").

| row | specification | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| cutoff after the production trim through the slicers (`trim`) | 9.7 to 10.3 kHz | 9828 to 9832 Hz, code 34 | 9801 to 9807 Hz, code 52 | 9937 to 9941 Hz, code 16 |
| cutoff at the code nearest -90 degrees, fixed seeds, 27 C, 3.3 V (`trim_ac`) | 9.7 to 10.3 kHz | 9763 to 9917 Hz, 4 seeds | 9750 to 10021 Hz over ss_cold and ff_hot, 5 seeds each | |
| held-code cutoff change over 0 to 70 C and 3.0 to 3.6 V (`hold`) | at most 15% (stretch 10%) | 2.9 to 7.8% over the corners | | |
| THD at 1.0 Vpp, 1 kHz (`thd`) | at most -40 dBc (stretch -46) | -51.2 dBc | -53.1 dBc | -50.0 dBc |
| THD, worst of five fixed seeds (`thd`) | at most -40 dBc (project target -46) | -47.1 dBc | -48.4 dBc | |
| 2 kHz common-mode ripple at node 1 (`thd`) | | 2.64 mV | 2.48 mV | 2.85 mV |
| THD floor on a passive RC (`thd_floor`) | at most -70 dBc | | -97.3 dBc worst | |
| least saturation margin over a 1.0 Vpp cycle (`headroom`) | at least 0 mV | | 108.4 mV | |
| input-referred noise, 1 Hz to 10 kHz (`noise`) | at most 100 uVrms | 72.2 to 85.1 uVrms over the corners | | |
| CMFB phase margin, both loops, trimmed code and code 63 (`cmfb`) | at least 50 degrees | 77.1 to 81.5 over the corners | | |
| common mode against vcm 1 ms after power-up, codes 0 and 63 (`startup`) | at most 50 mV | 7.9 to 11.0 mV over the corners | | |
| supply power, 1.0 Vpp at 1 kHz, trim_en low (`power`) | at most 150 uW | 107.9 uW | | |
| passband gain at 1 kHz from power-up (`function`) | -0.5 to 0.5 dB at tt | -0.160 dB | -0.133 dB | -0.215 dB |
| 40 kHz attenuation against 1 kHz (`function`) | at least 20 dB | 23.7 dB | 23.1 dB | 24.7 dB |
| passband gain, input common mode -10 and 30 mV off vcm (project row) | -0.5 to 0.5 dB | -0.324 / 0.316 dB | | |
| cubic coefficient, auxiliary pair on against off, chip bias (`gm_dc`, project row) | at most 0.5 | 0.046 | 0.043 | 0.198 |
| slicer delay difference, 0.5 and 0.35 V tones (`slicer`, schematic) | at most 55 ns | 16.7 to 22.5 ns over the corners, 31.7 ns worst of five seeds at tt | | |
| slicer offset, five seeds (`slicer`, schematic) | at most 5 mV | 3.9 mV | | |
| slicer hysteresis (`slicer`, schematic) | 2 to 8 mV | 2.6 to 3.8 mV over the corners | | |
| slicer current on / off (`slicer`, schematic) | 2 uA / 10 nA | 1.69 uA / 0.42 nA worst | | |
| slicer input capacitance and its change (`slicer`, schematic) | 50 fF | 44.9 fF, 19.1 fF | | |
| unknown trim engine outputs after reset (`reset`, Icarus) | 0 | 0 | | |
| real-number model cutoff against the transistors at the same code (`model`) | at most 2% | 0.056% | 0.066% | 0.045% |
| model THD at 1.0 Vpp against the transistors' (`model`, project row) | within 3 dB | 0.10 dB | 0.04 dB | 0.24 dB |
| model cutoff at code 0 / code 63, corner's own temperature and supply (`tuning`, project rows) | at most 9.5 kHz / at least 10.5 kHz | 7355 / 12220 Hz | 6522 / 11101 Hz | 8204 / 13221 Hz |
| trim engine's testbench around the model, failed cases (`logic`) | 0 | 0 of 60 | | |
| trim engine setup / hold slack, slow and fast Liberty, 5% derate (`flow`) | at least 0 ns | 19.71 / 0.11 ns | | |
| trim engine route violations (`flow`) | 0 | 0 | | |

Both drawn cells pass DRC and LVS in `signoff/felbiquad_gm.toml` and `signoff/felbiquad_cmfb.toml`,
whose planted crossed finger is caught by LVS. In the same run the planted faults of the filter are
caught: `tests/faults/vaux_wrong_tap.patch` fails row `gm_cubic`, `tests/faults/c2_floating_size.patch`
(C2's floating halves drawn at C1's size, which the model reads through its block simulations) fails
row `tuning_range_high`, and `tests/faults/trim_bit_sense.patch` (the search keeps each bit on the
wrong side of the target) fails row `logic_bench`. `make rules` measures LU.b and the wide-metal
spacings on both cells (`doc/rules.rst`). The crossings are in `doc/crossings.rst` and the input
common-mode sweep in `doc/input_cm.rst`.

Driven within -10 mV to 30 mV of the common mode of pin vcm, the filter keeps its 1 kHz passband
gain within +-0.5 dB and its THD at 1.0 Vpp below -40 dBc (tt). The sweep on the schematic gives
-15 to 35 mV, and the stated range leaves 5 mV at each end.

The real-number model (`doc/model.rst`) takes every parameter from block simulations of the
transistors at the same corner and carries THD against amplitude, the cutoff at every code and the
trim with noise (`make model-thd-sweep model-codes model-trim`, recorded in `doc/model_results.rst`).
The trim engine passes its testbench around the model, the Icarus reset test and the kit's stock
OpenROAD flow (`flow/run.py`, `doc/flow.rst`). The datasheet is `doc/datasheet.rst`.

## Use

The project needs `signoff`, the sign-off command installed on these machines, together with ngspice
45, Icarus Verilog, Verilator (the model and the engine's testbench), Yosys, OpenROAD with the stock
OpenROAD flow in `/opt/orfs/flow` (platform ihp-sg13g2), and the IHP SG13G2 PDK under `$PDK_ROOT`.
`make datasheet` also needs Python's matplotlib. Only a run whose last line is `SIGNOFF PASS` is
signed off.

```
make sim      # the whole filter at typical: thd at 1.0 Vpp and the passband from power-up
make check    # everything CI runs: builds, tests and signoff run on each configuration
```

`make devices` prints the device facts at the three corners, and `make trim-pilot` times a two-code
trim under d_cosim on an ideal stand-in. `make flow` runs the trim engine through the OpenROAD flow.
`make model-params` renews the model's parameter files in `tests/cases` from testbench `model` at the
three corners, and `make model-thd-sweep model-codes model-trim model-record` renews
`doc/model_results.rst`. `make curves` runs the response and noise testbenches of
`scripts/curves.toml` on the extracted core at the three corners, and `make datasheet` writes the
tables and plots of `doc/datasheet.rst` from the signoff run folder in `DATASHEET_RUN`, named by
`DATASHEET_LABEL`. `.ci/run` installs what it needs and calls `make check`.

## Documents

- `doc/datasheet.rst`: the datasheet: pins, operating conditions, results, power, input common-mode range, trim procedure, curves and area.
- `doc/design_review.rst`: the review findings, their fixes and the runs that cover them.
- `doc/model.rst`, `doc/model_results.rst`: the real-number model, its parameters, the engine's testbench around it and the model's sweeps.
- `doc/flow.rst`: the trim engine through the OpenROAD flow.
- `doc/crossings.rst`, `doc/input_cm.rst`, `doc/rules.rst`, `doc/run_times.rst`: crossing corners, input common mode, layout rules and run times.
- `doc/headroom.rst`: device facts and the headroom budget at 3.0 V, ss, 0 C.
- `doc/trim.rst`: the trim engine, its procedure and its run times.
- `doc/failures/`: one note for each design failure met, with its cause and fix.
