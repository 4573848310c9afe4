# felbiquad

felbiquad is a fully differential second-order Butterworth gm-C low-pass with a 10 kHz cutoff and a
6-bit production trim, built on IHP SG13G2 with 3.3 V sg13_hv MOS for 3.0 to 3.6 V and 0 to 70 C. It
drives the SAR ADC of a neural-recording channel. Each of its four transconductors is a tail-less
pseudo-differential pair of composite NMOS-PMOS transistors, whose auxiliary pair, biased between weak
and strong inversion, cancels the main pair's cubic term by direct addition. A differential-difference
CMFB amplifier holds each integrator's common mode, node 1 at pin vcm and node 2 at the input's own
common mode. Each cell's fixed sources are copies of the bias block's vbp diode and its sinks copies
of the CMFB's sink reference, one unit each with its diode's cascode, so the common mode balances by
construction and not by a tuned width. A cascode bias mirror runs from a 1 uA bench
current, and an rppd resistor-string DAC sets the PMOS gate voltage of every composite pair, and with
it the cutoff. A second tree on the same string biases the auxiliary pairs. Its lead over the first
grows toward low codes, where fast process trims and the main pair is nearly linear, so the
auxiliary pair cancels the cubic term at every trimmed code.

```
 inp/inn --[gm1]--+-- n1: c1, cmfb1 on vcm --[gm3]--+-- outp/outn: c2, cmfb2 on inp/inn --> adc sampler, 1 pf a side
                  |                                 |
                  +--[gm2]<-- out (inverted)        +--[gm4]<-- out (inverted, damping)
 ibias 1 ua --> [bias: cascode mirror, replica composite] --> vcm, vbp, vbpc, vbnc, vbtail, vbtailc
 trim[5:0], 1.2 v --> [dac: level shifters, rppd string, vtune and vaux trees] --> vtune, vzero, vaux
 inp/inn, outp/outn --> [two slicers, on while trim_en] --> in_sign, out_sign, 1.2 v
```

## Pins

| pin | function |
|---|---|
| vdd, vss | 3.0 to 3.6 V supply and ground |
| inp, inn | differential input, to be driven within 50 mV of the common mode of pin vcm |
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
figure below comes from the `signoff run` inside `.ci/run` on a clean clone of commit 9fb6e4e, at
the code each testbench finds at 27 C and 3.3 V with the corner's process and then holds at the
corner's temperature and supply. Every row of the filter, the model and the trim engine is met except
the project row `model_thd`, which stands in `signoff/pending` with its figures, so the filter's
configuration ends in `SIGNOFF OPEN` and the two drawn cells' in `SIGNOFF PASS`. The whole `.ci/run`
took 43.0 minutes of wall time on 8 cores against the 30 minutes the specification aims at, so the
run time stands in `signoff/pending` (`doc/run_times.rst`, failure note "CI over its 30 minutes").

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| cutoff after the production trim through the slicers (`trim`) | 9.7 to 10.3 kHz (project 9.9 to 10.1) | 9946 Hz, code 34 | 9913 Hz, code 52 | 10065 Hz, code 16 |
| cutoff at the code nearest -90 degrees, nominal (`trim_ac`, project row) | 9.9 to 10.1 kHz | 10022 Hz, code 35 | 9988 Hz, code 53 | 10065 Hz, code 16 |
| the same, fixed seeds (`trim_ac`, 4 at tt, 5 at ss_cold and ff_hot) | 9.7 to 10.3 kHz (project 9.8 to 10.2) | 9956 to 10041 Hz | 9926 to 10001 Hz | 9986 to 10081 Hz |
| held-code cutoff change over 0 to 70 C and 3.0 to 3.6 V (`hold`) | at most 15% (stretch 10%) | 4.6 to 7.6% over the corners | | |
| THD at 1.0 Vpp, 1 kHz (`thd`) | at most -40 dBc (stretch -46, project -60) | -80.9 dBc | -84.4 dBc | -78.0 dBc |
| THD, worst of five fixed seeds (`thd`) | at most -40 dBc (project -55) | -55.1 dBc | -55.9 dBc | |
| node common mode against vcm, no signal (`cm_static`, project row) | +-1 mV | -0.002 mV | 0.098 mV | -0.081 mV |
| 2 kHz common-mode ripple at node 1 / node 2 at 1.0 Vpp (`thd`, project rows) | at most 0.5 mV | 0.08 / 0.11 mV | 0.16 / 0.04 mV | 0.03 / 0.12 mV |
| THD floor on a passive RC (`thd_floor`) | at most -70 dBc | -98.8 dBc | -97.4 dBc | -106.0 dBc |
| least saturation margin over a 1.0 Vpp cycle (`headroom`) | at least 0 mV | | 108.5 mV, 65.0 mV at +50 mV input common mode | |
| input-referred noise, 1 Hz to 10 kHz (`noise`) | at most 100 uVrms | 75.0 uVrms | 71.2 uVrms | 83.9 uVrms |
| CMFB phase margin, both loops, trimmed code and code 63 (`cmfb`) | at least 50 degrees | 68.2 to 71.9 | 71.5 to 74.1 | 65.2 to 69.2 |
| common mode against vcm 1 ms after power-up, codes 0 and 63 (`startup`) | at most 50 mV | 0.16 mV | 0.20 mV | 0.22 mV |
| the same with the drive held at 0 V for 100 us (`startup_drive`, project row) | at most 50 mV | 0.03 mV | | |
| supply power, 1.0 Vpp at 1 kHz, trim_en low (`power`) | at most 150 uW | 106.8 uW | | |
| passband gain at 1 kHz from power-up (`function`) | -0.5 to 0.5 dB at tt | -0.004 dB | | |
| 40 kHz attenuation against 1 kHz (`function`) | at least 20 dB | 23.9 dB | 23.1 dB | 25.1 dB |
| passband gain, input common mode -10 and +30 mV off vcm (`function`, project row) | -0.5 to 0.5 dB | -0.004 / -0.004 dB | | |
| passband gain, input common mode +-25 and +-50 mV off vcm (`gain_cm`, project row) | -0.5 to 0.5 dB | -0.005 to -0.003 dB | -0.007 to -0.004 dB | -0.003 dB |
| THD at 1.0 Vpp, input common mode -50 / +50 mV off vcm (`thd`, project row) | at most -40 dBc | -77.5 / -79.2 dBc | | |
| cubic coefficient, auxiliary pair on against off, chip bias (`gm_dc`, project row) | at most 0.5 | 0.021 | 0.044 | 0.079 |
| slicer delay difference (`slicer`, schematic) | at most 55 ns | 17.8 ns, 30.4 ns worst of five seeds | 16.2 ns | 22.0 ns |
| slicer offset, five seeds / hysteresis (`slicer`, schematic) | 5 mV / 2 to 8 mV | 2.9 mV / 3.0 mV | 2.6 mV | 3.8 mV |
| slicer current on / off (`slicer`, schematic) | 2 uA / 10 nA | 1.71 uA / 0.42 nA worst | | |
| slicer input capacitance and its change (`slicer`, schematic) | 50 fF | 45.0 fF, 19.2 fF worst | | |
| unknown trim engine outputs after reset (`reset`, Icarus) | 0 | 0 | | |
| real-number model cutoff against the transistors at the same code (`model`) | at most 2% | 0.057% | 0.053% | 0.050% |
| model THD at 1.0 Vpp against the transistors' (`model`, project row, in `signoff/pending`) | within 3 dB | 10.16 dB, unmet | 2.75 dB | 3.01 dB, unmet |
| model q ratio, -3 dB over -90 degree frequency (`tuning`, project row) | 0.95 to 1.10 | 1.015 | 1.010 | 1.020 |
| model cutoff at code 0 / code 63, corner's own temperature and supply (`tuning`, project rows) | at most 9.5 kHz / at least 10.5 kHz | 7551 / 12494 Hz | 6731 / 11397 Hz | 8340 / 13405 Hz |
| trim engine's testbench around the model, failed cases (`logic`) | 0 | 0 of 84 | | |
| trim engine setup / hold slack, slow and fast Liberty, 5% derate (`flow`) | at least 0 ns | 19.71 / 0.11 ns | | |
| trim engine route violations (`flow`) | 0 | 0 | | |

Both drawn cells pass DRC and LVS in `signoff/felbiquad_gm.toml` and `signoff/felbiquad_cmfb.toml`,
whose planted crossed finger is caught by LVS. In the same run the planted faults of the filter are
caught: `tests/faults/vaux_wrong_tap.patch` fails row `gm_cubic`, `tests/faults/c2_floating_size.patch`
(C2's floating halves drawn at C1's size, which the model reads through its block simulations) fails
row `model_q_ratio`, and `tests/faults/trim_bit_sense.patch` (the search keeps each bit on the wrong
side of the target) fails row `logic_bench`. `make rules` measures LU.b and the wide-metal spacings
on both cells (`doc/rules.rst`). The crossings are in `doc/crossings.rst` and the input common-mode
range in `doc/input_cm.rst`.

CMFB2 holds node 2 at the input's common mode, so Gm1, Gm2 and Gm4 follow the driver together. Driven
within 50 mV of the common mode of pin vcm, the filter keeps its 1 kHz passband gain within 0.01 dB of
0 dB at every corner, its THD at 1.0 Vpp at or below -77 dBc (tt) and its saturation margin at
65 mV or more (ss_cold). The running ADC sampler's averaged equivalent, which every cutoff row uses,
gives -3.01 dB at its own -3 dB frequency in a transient with the sampler running (`make
sampler-check`, `doc/sampler.rst`).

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

`make sampler-check` shows the averaged ADC sampler of the cutoff rows against the running one at
tt. `make devices` prints the device facts at the three corners, and `make trim-pilot` times a two-code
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
- `doc/crossings.rst`, `doc/input_cm.rst`, `doc/sampler.rst`, `doc/rules.rst`, `doc/run_times.rst`: crossing corners, input common mode, the ADC sampler's averaged load, layout rules and run times.
- `doc/headroom.rst`: device facts and the headroom budget at 3.0 V, ss, 0 C.
- `doc/trim.rst`: the trim engine, its procedure and its run times.
- `doc/failures/`: one note for each design failure met, with its cause and fix.
