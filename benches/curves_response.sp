magnitude response at codes 0, 16, 32, 48 and 63 and at the trimmed code, running sampler averaged
.include $ROOT/design/felbiquad.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/code.inc
xdut vdd 0 vddl inp inn outp outn vcm ibias trim0 trim1 trim2 trim3 trim4 trim5 trim_en in_sign out_sign felbiquad
.include $ROOT/benches/trim_search.inc
.control
set wr_vecnames
set wr_singlescale

* the trimmed code comes last, so its file is written again when it equals one of the others.
* a dot after $setting would be read as part of the name, so the files have no extension
alterparam samp=0
alterparam averaged=1
foreach setting 0 16 32 48 63 $code
  alterparam code=$setting
  reset
  ac dec 20 100 1meg
  let gain_db = db((v(outp)-v(outn))/v(d))
  let drop = gain_db - (gain_db[0] - 3.0103)
  meas ac cutoff_hz_$setting when drop=0 fall=1
  wrdata response_$setting gain_db
end
.endc
.end
