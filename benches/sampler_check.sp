the running sampler against its averaged equivalent: gain at the averaged -3 db point, by transient
.include $ROOT/design/felbiquad.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/code.inc
xdut vdd 0 vddl inp inn outp outn vcm ibias trim0 trim1 trim2 trim3 trim4 trim5 trim_en in_sign out_sign felbiquad
.include $ROOT/benches/trim_search.inc
.control
save v(outp) v(outn) v(inp) v(inn)
alterparam code=$code

* averaged, then frozen in track
foreach load 1 0
  alterparam samp={1-$load}
  alterparam averaged=$load
  reset
  ac dec 200 1k 100k
  let gain = db((v(outp)-v(outn))/v(d))
  let drop = gain - (gain[0] - 3.0103)
  meas ac cutoff_hz when drop=0 fall=1
  if $load = 1
    let averaged_hz = cutoff_hz
    print averaged_hz
    set averaged_hz = "$&averaged_hz"
  else
    let tracking_hz = cutoff_hz
    print tracking_hz
  end
end

* running: 1 khz, then a tone at the averaged cutoff, each after its settling
alterparam samp=1
alterparam averaged=0
alterparam amp=0.2
alterparam fin=1k
reset
tran 0.5u 1.4m 0.4m 1u
let outd = v(outp)-v(outn)
meas tran low_pp pp outd from=0.4m to=1.4m
set low_pp = "$&low_pp"
alterparam fin=$averaged_hz
reset
tran 0.2u 0.7m 0.4m 0.5u
let outd = v(outp)-v(outn)
meas tran high_pp pp outd from=0.4m to=0.7m
let running_drop_db = db(high_pp/$low_pp)
print running_drop_db
.endc
.end
