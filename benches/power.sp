supply power at the trimmed code, 1.0 vpp at 1 khz, averaged over a transient
.include $ROOT/design/felbiquad.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/code.inc
xdut vdd 0 inp inn outp outn vcm ibias trim0 trim1 trim2 trim3 trim4 trim5 felbiquad
.include $ROOT/benches/trim_search.inc
.control
save vdd#branch v(ibias) v(vdd)
tran 1u 2m 0 2u
let drawn = -v(vdd)*vdd#branch + v(ibias)*1u
meas tran average_w avg drawn from=1m to=2m
let supply_uw = average_w*1e6
print supply_uw
.endc
.end
