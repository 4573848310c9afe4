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
```

## Pins

| pin | function |
|---|---|
| vdd, vss | 3.0 to 3.6 V supply and ground |
| vddl | core logic supply of the trim pins, 1.2 V |
| inp, inn | differential input, to be driven at the common mode of pin vcm |
| outp, outn | differential output, integrator node 2 itself, no buffer |
| vcm | input common-mode reference from the bias replica, high impedance |
| ibias | 1 uA bench current into the pin |
| trim0 to trim5 | trim code at 1.2 V logic levels, trim0 the least significant bit |

## Results

Every figure below is from the schematic with estimated wire loads, simulated in ngspice by the
testbench named, at the code that testbench finds at 27 C and 3.3 V. No layout has been drawn yet.
The full list of figures, and the rows still open, are in `signoff/pending` and in the report of the
last `signoff run`.

RESULTS_TABLE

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
