cmfb_block: one felbiquad_cmfb on a model integrator node

.param vcm = {vdd < 3.15 ? 2.12 : (vdd > 3.45 ? 1.9 : 2.0)}

vdd vdd 0 {vdd}
vcm vcm 0 {vcm}

* tail bias, as the bias block makes it
itail vdd vbtail 0.5u
xntail vbtail vbtail 0 0 sg13_hv_nmos w=8u l=16u

xcmfb vdd vsscm outp outn vcm vbtail vcmfb felbiquad_cmfb
vsupply vsscm 0 0

* loop injection in series with the sink gates
* the diode output is near 150 kohm and the gates are a few hundred ff, so
* -v(vcmfb)/v(gates) is the loop gain to well under a percent at the crossover
vinj vcmfb gates dc 0 ac 1

* node capacitance
xcgp outp 0 cap_cmim w=57.7u l=57.7u
xcgn outn 0 cap_cmim w=57.7u l=57.7u
xcfl outp outn cap_cmim w=163.3u l=163.3u

* fixed trim sources of two cells, and the output resistance
ifixp vdd outp 1u
ifixn vdd outn 1u
rop outp vcm 100meg
ron outn vcm 100meg

* trim sinks of two cells, the first read through its own series source
vsink outp sinkp 0
xsp1 sinkp gates 0 0 sg13_hv_nmos w=2u l=16u
xsp2 outp gates 0 0 sg13_hv_nmos w=2u l=16u
xsn1 outn gates 0 0 sg13_hv_nmos w=2u l=16u
xsn2 outn gates 0 0 sg13_hv_nmos w=2u l=16u

* common-mode step, 50 na more into both nodes
istepp vdd outp pulse(0 50n 20u 100n 100n 1 2)
istepn vdd outn pulse(0 50n 20u 100n 100n 1 2)

* differential offset for the swing check
idiff outn outp dc 0

.control
set num_threads=1

* balance point
op
let cm_error_mv = 1000*((v(outp)+v(outn))/2-v(vcm))
let vcmfb_v = v(vcmfb)
let sink_na = 1e9*i(vsink)
let supply_ua = 1e6*i(vsupply)
print cm_error_mv vcmfb_v sink_na supply_ua

* loop gain
ac dec 40 10 100meg
let loop = -v(vcmfb)/v(gates)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf when loop_db=0 fall=1
meas ac phase_deg find loop_deg at=ugf
meas ac dc_db find loop_db at=10
meas ac f135 when loop_deg=-135
let ugf_khz = ugf/1000
let pm_deg = 180+phase_deg
let p2_khz = f135/1000
print ugf_khz pm_deg dc_db p2_khz

* step response
tran 0.1u 220u
let cm_mv = 1000*((v(outp)+v(outn))/2-v(vcm))
meas tran cm_start find cm_mv at=19u
meas tran cm_end find cm_mv at=219u
let step_mv = cm_end-cm_start
let band_mv = cm_start+0.98*step_mv
meas tran t98 when cm_mv=band_mv cross=last
let settle_us = 1e6*(t98-20u)
let gcm_us = 1e6*(50n/(step_mv/1000)-1/100meg)
print step_mv settle_us gcm_us

* outputs held about 0.25 v either side of vcm, the peak of a 1.0 vpp swing
* the sinks' output conductance takes part of idiff, hence 2.85 na rather than 2.5
alter idiff dc=2.85n
op
let cm_error_swing_mv = 1000*((v(outp)+v(outn))/2-v(vcm))
let diff_swing_v = v(outp)-v(outn)
print cm_error_swing_mv diff_swing_v
ac dec 40 10 100meg
let loop_swing_db = db(-v(vcmfb)/v(gates))
meas ac ugf_swing when loop_swing_db=0 fall=1
let ugf_swing_khz = ugf_swing/1000
print ugf_swing_khz
.endc

.end
