cmfb_block: one felbiquad_cmfb on a model integrator node

.param vcm = {vdd < 3.15 ? 2.12 : (vdd > 3.45 ? 1.9 : 2.0)}

vdd vdd 0 {vdd}
vcm vcm 0 {vcm}

* bias, as the bias block makes it: vbp from two fixed-source units, the tail stack fed by one
ivbp vbp 0 1u
xpp pp vbp vdd vdd sg13_hv_pmos w=17.4u l=16u ng=2
xppc vbp vbpc pp vdd sg13_hv_pmos w=8u l=1u ng=2
ivbpc vbpc 0 1u
xpq vbpc vbpc vdd vdd sg13_hv_pmos w=1u l=4.5u
ivbnc vdd vbnc 0.54u
xnn vbnc vbnc nn 0 sg13_hv_nmos w=4u l=1u
xnm nn nn 0 0 sg13_hv_nmos w=4u l=24u
xpt pt vbp vdd vdd sg13_hv_pmos w=8.7u l=16u
xptc vbtailc vbpc pt vdd sg13_hv_pmos w=4u l=1u
xntc vbtailc vbtailc vbtail 0 sg13_hv_nmos w=8u l=1u ng=2
xnt vbtail vbtail 0 0 sg13_hv_nmos w=8u l=16u ng=2

xcmfb vdd vsscm outp outn vcm vcm vbtail vbtailc vbpc vbnc vcmfb felbiquad_cmfb
vsupply vsscm 0 0

* loop injection in series with the sink gates
* the diode output is near 150 kohm and the gates are a few hundred ff, so
* -v(vcmfb)/v(gates) is the loop gain to well under a percent at the crossover
vinj vcmfb gates dc 0 ac 1

* node capacitance
xcgp outp 0 cap_cmim w=57.7u l=57.7u
xcgn outn 0 cap_cmim w=57.7u l=57.7u
xcfl outp outn cap_cmim w=163.3u l=163.3u

* fixed sources and sinks of two cells, each with its cascode, the first sink read through a series source
.subckt trim out vdd vbp vbpc vbnc gates
xfix fp vbp vdd vdd sg13_hv_pmos w=8.7u l=16u
xfcas out vbpc fp vdd sg13_hv_pmos w=4u l=1u
xsink kp gates 0 0 sg13_hv_nmos w=2u l=16u
xscas sense vbnc kp 0 sg13_hv_nmos w=4u l=1u
vsense sense out 0
.ends
xtp1 outp vdd vbp vbpc vbnc gates trim
xtp2 outp vdd vbp vbpc vbnc gates trim
xtn1 outn vdd vbp vbpc vbnc gates trim
xtn2 outn vdd vbp vbpc vbnc gates trim
rop outp vcm 100meg
ron outn vcm 100meg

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
let sink_na = -1e9*i(v.xtp1.vsense)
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
alter idiff dc=2.52n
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
