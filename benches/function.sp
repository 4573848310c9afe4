passband gain at 1 khz and attenuation at 40 khz, from power-up at the trimmed code
.include $ROOT/design/felbiquad.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/code.inc
* the default trtol of 7 stalled the power-up ramp near 1.1 v
.option trtol=1
xdut vdd 0 vddl inp inn outp outn vcm ibias trim0 trim1 trim2 trim3 trim4 trim5 trim_en in_sign out_sign felbiquad
.include $ROOT/benches/trim_search.inc
.control
set wr_vecnames
set wr_singlescale
save v(outp) v(outn) v(inp) v(inn)
alterparam code=$code
alterparam vstart=0
alterparam istart=0
alterparam amp=0.2

alterparam fin=1k
reset
tran 0.5u 3m 0.9m 1u
let outd = v(outp)-v(outn)
let ind = v(inp)-v(inn)
linearize outd ind
wrdata passband.txt outd ind

alterparam fin=40k
reset
tran 0.1u 1.1m 1m 0.2u
let outd = v(outp)-v(outn)
let ind = v(inp)-v(inn)
linearize outd ind
wrdata stopband.txt outd ind
.endc
.end
