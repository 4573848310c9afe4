1 khz passband gain at input common modes 50 and 25 mv either side of vcm, code trimmed at vcm
.include $ROOT/design/felbiquad.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/code.inc
xdut vdd 0 vddl inp inn outp outn vcm ibias trim0 trim1 trim2 trim3 trim4 trim5 trim_en in_sign out_sign felbiquad
.include $ROOT/benches/trim_search.inc
.control
alterparam code=$code
alterparam samp=0
alterparam averaged=1
foreach offset -0.05 -0.025 0.025 0.05
  alterparam cmofs=$offset
  reset
  ac lin 1 1k 1k
  let gain_db = db((v(outp)-v(outn))/v(d))
  print gain_db
end
.endc
.end
