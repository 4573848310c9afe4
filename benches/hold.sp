cutoff drift with the 27 c, 3.3 v code held over 0 to 70 c and 3.0 to 3.6 v
.include $ROOT/design/felbiquad.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/code.inc
xdut vdd 0 vddl inp inn outp outn vcm ibias trim0 trim1 trim2 trim3 trim4 trim5 trim_en in_sign out_sign felbiquad
.include $ROOT/benches/trim_search.inc
.control
alterparam samp=0
alterparam averaged=1
foreach supply 3.0 3.6
  foreach celsius 0 70
    alterparam vdd=$supply
    reset
    option temp=$celsius
    ac dec 200 1k 100k
    let gain = db((v(outp)-v(outn))/v(d))
    let drop = gain - (gain[0] - 3.0103)
    meas ac held_hz when drop=0 fall=1
    let drift_pct = 100*abs(held_hz/10k - 1)
    echo condition $celsius C $supply V
    print held_hz drift_pct
  end
end
.endc
.end
