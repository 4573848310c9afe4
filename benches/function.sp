passband gain at 1 khz and attenuation at 40 khz, from power-up at the trimmed code
.include $ROOT/design/felbiquad.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/code.inc
* the default trtol of 7 stalls the power-up ramp at ss_cold
.option trtol=1
xdut vdd 0 vddl inp inn outp outn vcm ibias trim0 trim1 trim2 trim3 trim4 trim5 trim_en in_sign out_sign felbiquad
.include $ROOT/benches/trim_search.inc
.control
set wr_vecnames
set wr_singlescale
save v(outp) v(outn) v(inp) v(inn)
alterparam code=$code
alterparam amp=0.2

* the bench current is on before the supply ramps, as on a tester, so the bias mirror holds the trim
* shifters through the ramp. ramped from zero with the supply, it let a floating shifter switch its
* tree 4 us in at ss_cold and stall the transient
alterparam vstart=0

* 0.25 ms to settle, then the period that the post script reads
alterparam fin=1k
reset
tran 0.5u 1.25m 0.2m 2u
let outd = v(outp)-v(outn)
let ind = v(inp)-v(inn)
linearize outd ind
wrdata passband.txt outd ind

alterparam fin=40k
reset
tran 0.1u 0.25m 0.19m 0.2u
let outd = v(outp)-v(outn)
let ind = v(inp)-v(inn)
linearize outd ind
wrdata stopband.txt outd ind
.endc
.end
