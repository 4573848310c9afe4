common-mode loop gain of each integrator, opened at its cmfb's sense inputs with all four cells in place
.include $ROOT/design/felbiquad.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/code.inc
.param open1=1
xdut vdd 0 vddl inp inn outp outn vcm ibias trim0 trim1 trim2 trim3 trim4 trim5 trim_en in_sign out_sign n1p n1n
+ sense1p sense1n sense2p sense2n felbiquad_core

* each loop keeps its dc point through the inductors; the sense pins are gates only, so the
* break adds no load, and both pins of a loop take the same common-mode injection
lbreak1p n1p sense1p {1e9*open1+1n}
lbreak1n n1n sense1n {1e9*open1+1n}
cinject1p sense1p inject1 {1*open1+1f}
cinject1n sense1n inject1 {1*open1+1f}
lbreak2p outp sense2p {1e9*(1-open1)+1n}
lbreak2n outn sense2n {1e9*(1-open1)+1n}
cinject2p sense2p inject2 {1*(1-open1)+1f}
cinject2n sense2n inject2 {1*(1-open1)+1f}
vinject1 inject1 0 dc 0 ac {open1}
vinject2 inject2 0 dc 0 ac {1-open1}

.include $ROOT/benches/trim_search.inc
.control
set trimmed = $code
alterparam acin=0
foreach setting $trimmed 63
  foreach loop 1 0
    alterparam code=$setting
    alterparam open1=$loop
    reset
    ac dec 50 10 10meg
    if $loop = 1
      let loopgain = -(v(n1p)+v(n1n))/(v(sense1p)+v(sense1n))
    else
      let loopgain = -(v(outp)+v(outn))/(v(sense2p)+v(sense2n))
    end
    let magnitude = mag(loopgain)
    let phase = 180/pi*cph(loopgain)
    meas ac ugf_hz when magnitude=1 fall=1
    meas ac phase_ugf find phase at=ugf_hz
    let pm_deg = 180 + phase_ugf
    echo loop $loop code $setting
    print ugf_hz pm_deg
  end
end
.endc
.end
