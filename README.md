# felbiquad

felbiquad is a fully differential second-order Butterworth gm-C low-pass with a 10 kHz cutoff and a
6-bit production trim, built on IHP SG13G2 with 3.3 V sg13_hv MOS for 3.0 to 3.6 V and 0 to 70 C. It
drives the SAR ADC of a neural-recording channel. Each of its four transconductors is a tail-less
pseudo-differential pair of composite NMOS-PMOS transistors, whose auxiliary pair, biased between weak
and strong inversion, cancels the main pair's cubic term by direct addition. A differential-difference
CMFB amplifier holds each integrator's common mode, a cascode bias mirror runs from a 1 uA bench
current, and an rppd resistor-string DAC sets the PMOS gate voltage of every composite pair, and with
it the cutoff.

```
 inp/inn --[gm1]--+-- n1: c1, cmfb1 --[gm3]--+-- outp/outn --> adc sampler, 1 pf a side
                  |                          |
                  +--[gm2]<-- out (inverted) +--[gm4]<-- out (inverted, damping)
 ibias 1 ua --> [bias: cascode mirror, replica composite] --> vcm, vbp, vbpc, vbnc, vbtail
 trim[5:0], 1.2 v --> [dac: level shifters, rppd string, 126-gate tree] --> vtune, vzero, vaux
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

Every figure below is from the schematic with estimated wire loads, simulated in ngspice by the
testbench named, at the code that testbench finds at 27 C and 3.3 V with the corner's process and
then holds at the corner's temperature and supply. No layout has been drawn yet. All figures come from the `signoff run` inside `.ci/run` on a clean clone of commit d2c5e38, which
took 883 s of wall time on 8 cores. They are schematic figures.

| row | specification | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| cutoff after the production trim under d_cosim, 27 C, 3.3 V (`trim`), sampler tracking / holding | 9.7 to 10.3 kHz | 9931 / 9928 Hz, code 31 | 9876 / 9872 Hz, code 52 | 9989 / 9987 Hz, code 10 |
| cutoff at the code nearest -90 degrees, four mismatch samples (`trim_ac`) | 9.7 to 10.3 kHz | 9943 to 10201 Hz | | |
| held-code cutoff change over 0 to 70 C and 3.0 to 3.6 V (`hold`) | at most 15% (stretch 10%) | 6.1% | 7.3% | 4.7% |
| THD at 1.0 Vpp, 1 kHz (`thd`) | at most -40 dBc (stretch -46) | -55.5 dBc | -54.0 dBc | -62.1 dBc |
| THD, five mismatch samples (`thd`) | at most -40 dBc | -51.7 to -41.2 dBc | | |
| 2 kHz common-mode ripple, node 1 / node 2 (`thd`) | | 1.53 / 1.40 mV | 2.03 / 1.93 mV | 0.60 / 0.54 mV |
| THD floor on a passive RC (`thd_floor`) | at most -70 dBc | -97.8 dBc | -97.3 dBc | -106.9 dBc |
| least saturation margin over a 1.0 Vpp cycle (`headroom`) | at least 0 mV | | 108.9 mV | |
| input-referred noise, 1 Hz to 10 kHz (`noise`) | at most 100 uVrms | 73.0 uVrms | 70.4 uVrms | 80.2 uVrms |
| CMFB phase margin, both loops, trimmed code and code 63 (`cmfb`) | at least 50 degrees | 78.1 to 80.7 | 80.9 to 81.8 | 77.0 to 79.4 |
| common mode against vcm 1 ms after power-up, codes 0, 32, 63 (`startup`) | at most 50 mV | 2.1 mV | 3.2 mV | 0.6 mV |
| supply power, 1.0 Vpp at 1 kHz (`power`) | at most 150 uW | 105.3 uW | | |
| passband gain at 1 kHz from power-up (`function`) | -0.5 to 0.5 dB at tt | 0.019 dB | 0.027 dB | -0.028 dB |
| 40 kHz attenuation against 1 kHz (`function`) | at least 20 dB | 23.8 dB | 23.1 dB | 24.6 dB |
| cubic coefficient, auxiliary pair on against off (`gm_dc`, project row) | at most 0.5 | 0.059 | 0.102 | 0.424 |
| unknown trim engine outputs after reset (`reset`, Icarus) | 0 | 0 | | |

The model, the logic's testbench around it, the logic's flow, the layout and the planted faults are
not built yet, so their rows stand in `signoff/pending` and the run ends in `SIGNOFF OPEN`.

## Use

The project needs `signoff`, the sign-off command installed on these machines, together with ngspice
45, Icarus Verilog, Verilator and Yosys, and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a run whose
last line is `SIGNOFF PASS` is signed off.

```
make sim      # the whole filter at typical: thd at 1.0 Vpp and the passband from power-up
make check    # everything CI runs: builds, tests and signoff run on each configuration
```

`make devices` prints the device facts at the three corners, and `make trim-pilot` times a two-code
trim under d_cosim on an ideal stand-in. `.ci/run` installs what it needs and calls `make check`.

## Documents

- `doc/design_review.rst`: the review findings, their fixes and the runs that cover them.
- `doc/headroom.rst`: device facts and the headroom budget at 3.0 V, ss, 0 C.
- `doc/trim.rst`: the trim engine, its procedure and its run times.
- `doc/failures/`: one note for each design failure met, with its cause and fix.
