common mode of each integrator node against vcm with no signal, trimmed code, from a transient
.include $ROOT/design/felbiquad.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/code.inc
xdut vdd 0 vddl inp inn outp outn vcm ibias trim0 trim1 trim2 trim3 trim4 trim5 trim_en in_sign out_sign felbiquad
.include $ROOT/benches/trim_search.inc
.control
save v(outp) v(outn) v(vcm) v(xdut.n1p) v(xdut.n1n)
alterparam code=$code
alterparam amp=0
reset

* the sampler runs, so its 40 ks/s reset to vcm is in the average
tran 1u 0.3m 0.2m 2u
let cm1 = 1000*((v(xdut.n1p)+v(xdut.n1n))/2-v(vcm))
let cm2 = 1000*((v(outp)+v(outn))/2-v(vcm))
meas tran node1 avg cm1 from=0.2m to=0.3m
meas tran node2 avg cm2 from=0.2m to=0.3m
let cm_static_mv = node1
print cm_static_mv
let cm_static_mv = node2
print cm_static_mv
.endc
.end
