start-up with the tester's drive held at 0 v for the first 100 us, then released to vcm
.include $ROOT/design/felbiquad.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/code.inc
* the default trtol of 7 stalls the power-up ramp at ss_cold
.option trtol=1
xdut vdd 0 vddl inp inn outp outn vcm ibias trim0 trim1 trim2 trim3 trim4 trim5 trim_en in_sign out_sign felbiquad

* the tester's drive pulls both input pins to ground through its switches until 100 us
vhold hold 0 pwl(0 1 100u 1 100.1u 0)
shp inp 0 hold 0 drive
shn inn 0 hold 0 drive
.model drive sw(vt=0.5 vh=0.1 ron=10 roff=1e12)

.control
save v(outp) v(outn) v(vcm) v(inp) v(inn) v(xdut.n1p) v(xdut.n1n)
alterparam vstart=0
alterparam istart=0
alterparam amp=0
reset
tran 1u 1m 0 10u
let cm1 = 1000*((v(xdut.n1p)+v(xdut.n1n))/2 - v(vcm))
let cm2 = 1000*((v(outp)+v(outn))/2 - (v(inp)+v(inn))/2)
meas tran error1 find cm1 at=0.99m
meas tran error2 find cm2 at=0.99m
let cm_error_mv = abs(error1)
print cm_error_mv
let cm_error_mv = abs(error2)
print cm_error_mv

* recovery: node 2 last outside 5 mV of the input's common mode
let outside = abs(cm2) - 5
meas tran settled when outside=0 cross=last
let recovery_us = 1e6*(settled - 100u)
print recovery_us
.endc
.end
