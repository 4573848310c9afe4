supply power at the trimmed code, 1.0 vpp at 1 khz, slicers off, then in trim mode
.include $ROOT/design/felbiquad.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/code.inc
xdut vdd 0 vddl inp inn outp outn vcm ibias trim0 trim1 trim2 trim3 trim4 trim5 trim_en in_sign out_sign felbiquad
.include $ROOT/benches/trim_search.inc
.control
save vdd#branch vddl#branch v(ibias) v(vdd) v(vddl)
tran 1u 1.2m 0 2u
let drawn = -v(vdd)*vdd#branch - v(vddl)*vddl#branch + v(ibias)*1u
let logic = -vddl#branch
meas tran average_w avg drawn from=0.2m to=1.2m
meas tran logic_a avg logic from=0.2m to=1.2m
let supply_uw = average_w*1e6
let logic_na = logic_a*1e9
print supply_uw logic_na

* trim mode: slicers on, the trim tone at 10 khz
alterparam ten=1
alterparam fin=10k
reset
tran 0.5u 0.3m 0 1u
let drawn = -v(vdd)*vdd#branch - v(vddl)*vddl#branch + v(ibias)*1u
meas tran trim_w avg drawn from=0.1m to=0.3m
let trim_supply_uw = trim_w*1e6
print trim_supply_uw
.endc
.end
