start-up from every node at 0 v (the operating point at zero supply), codes 0 and 63
.include $ROOT/design/felbiquad.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/code.inc
* the default trtol of 7 stalls the power-up ramp at ss_cold
.option trtol=1
xdut vdd 0 vddl inp inn outp outn vcm ibias trim0 trim1 trim2 trim3 trim4 trim5 trim_en in_sign out_sign felbiquad
.control
save v(outp) v(outn) v(vcm) v(xdut.n1p) v(xdut.n1n)
* the two ends of the tuning range, lowest and highest cell gm
foreach setting 0 63
  alterparam code=$setting
  alterparam vstart=0
  alterparam istart=0
  alterparam amp=0
  reset
  tran 1u 1m 0 10u
  let cm1 = (v(xdut.n1p)+v(xdut.n1n))/2 - v(vcm)
  let cm2 = (v(outp)+v(outn))/2 - v(vcm)
  meas tran error1 find cm1 at=0.99m
  meas tran error2 find cm2 at=0.99m
  let cm_error_mv = 1000*abs(error1)
  echo node 1 code $setting
  print cm_error_mv
  let cm_error_mv = 1000*abs(error2)
  echo node 2 code $setting
  print cm_error_mv
end
.endc
.end
