common-mode loop gain of each integrator, opened at its vcmfb with all four cells in place
.include $ROOT/design/felbiquad.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/code.inc
.param open1=1
xdut vdd 0 vddl inp inn outp outn vcm ibias trim0 trim1 trim2 trim3 trim4 trim5 trim_en in_sign out_sign drive1 load1 drive2 load2
+ felbiquad_core

* the open loop keeps its dc point through the inductor and its load through four dummy sinks
lbreak1 drive1 load1 {1e9*open1+1n}
cinject1 load1 inject1 {1*open1+1f}
lbreak2 drive2 load2 {1e9*(1-open1)+1n}
cinject2 load2 inject2 {1*(1-open1)+1f}
vinject1 inject1 0 dc 0 ac {open1}
vinject2 inject2 0 dc 0 ac {1-open1}
xdum1a vdd drive1 0 0 sg13_hv_nmos w=2u l=16u
xdum1b vdd drive1 0 0 sg13_hv_nmos w=2u l=16u
xdum1c vdd drive1 0 0 sg13_hv_nmos w=2u l=16u
xdum1d vdd drive1 0 0 sg13_hv_nmos w=2u l=16u
xdum2a vdd drive2 0 0 sg13_hv_nmos w=2u l=16u
xdum2b vdd drive2 0 0 sg13_hv_nmos w=2u l=16u
xdum2c vdd drive2 0 0 sg13_hv_nmos w=2u l=16u
xdum2d vdd drive2 0 0 sg13_hv_nmos w=2u l=16u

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
      let loopgain = -v(drive1)/v(load1)
    else
      let loopgain = -v(drive2)/v(load2)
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
