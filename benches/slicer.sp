slicer: the input and output slicers on their own tones, delay match, trip points, currents, input capacitance and kickback
.csparam half = {vddl/2}

* supplies, each slicer on sources of its own so that its currents can be read
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vddin vddin 0 {vdd}
vddlin vddlin 0 {vddl}
vddout vddout 0 {vdd}
vddlout vddlout 0 {vddl}

* bias and the dac's vzero tap at code 32
ib 0 ibias 1u
rib ibias 0 100meg
cib ibias 0 1p
xbias vdd 0 ibias vzero vcm vbp vbpc vbnc vbtail felbiquad_bias
xdac vdd 0 vbp vbpc trim0 trim1 trim2 trim3 trim4 trim5 vtune vzero vaux felbiquad_dac
rt0 0 trim0 1k
rt1 0 trim1 1k
rt2 0 trim2 1k
rt3 0 trim3 1k
rt4 0 trim4 1k
rt5 vddl trim5 1k
.nodeset v(ibias)=1.6 v(vcm)=2.0

* the filter's gate loads on vbp and vbtail: eight fixed sources of the cells and four cmfb tails
xlp1 0 vbp vdd vdd sg13_hv_pmos w=8.7u l=16u
xlp2 0 vbp vdd vdd sg13_hv_pmos w=8.7u l=16u
xlp3 0 vbp vdd vdd sg13_hv_pmos w=8.7u l=16u
xlp4 0 vbp vdd vdd sg13_hv_pmos w=8.7u l=16u
xlp5 0 vbp vdd vdd sg13_hv_pmos w=8.7u l=16u
xlp6 0 vbp vdd vdd sg13_hv_pmos w=8.7u l=16u
xlp7 0 vbp vdd vdd sg13_hv_pmos w=8.7u l=16u
xlp8 0 vbp vdd vdd sg13_hv_pmos w=8.7u l=16u
xlt1 vdd vbtail 0 0 sg13_hv_nmos w=8u l=16u ng=2
xlt2 vdd vbtail 0 0 sg13_hv_nmos w=8u l=16u ng=2
xlt3 vdd vbtail 0 0 sg13_hv_nmos w=8u l=16u ng=2
xlt4 vdd vbtail 0 0 sg13_hv_nmos w=8u l=16u ng=2

* enable through 1 kohm, high from 4 us
* dc 0 puts the transient's operating point in the off state, where it converges at every corner; the sweeps and the .ac alter it
ven enl 0 dc 0 pwl(0 0 4u 0 4.02u {vddl})
ren enl en 1k

* tester drive, 0.5 v amplitude at 10 khz, 10 kohm a side, rising crossing at 10 us
ecm vcms 0 vcm 0 1
vin din 0 dc 0 ac 1 sin(0 0.5 10k 0 0 -36)
eip sip vcms din 0 0.5
ein sin vcms din 0 -0.5
rip sip ip 10k
rin sin in 10k

* node 2, 45 pf a side behind 250 kohm, 0.35 v amplitude and 90 degrees behind the input
* the source is raised by 1/0.8166 and advanced by 35.3 degrees for the rc divider at 10 khz
vout dout 0 dc 0 sin(0 0.4286 10k 0 0 -90.7)
eop sop vcms dout 0 0.5
eon son vcms dout 0 -0.5
rop sop n2p 250k
ron son n2n 250k
xcp n2p 0 cap_cmim w=173u l=173u
xcn n2n 0 cap_cmim w=173u l=173u

* replica of node 2 without a slicer, the reference for the kickback
rrp sop rep 250k
rrn son ren2 250k
xcrp rep 0 cap_cmim w=173u l=173u
xcrn ren2 0 cap_cmim w=173u l=173u

* the two slicers
xsin vddin 0 vddlin ip in en vbp vbtail outin felbiquad_slicer
xsout vddout 0 vddlout n2p n2n en vbp vbtail outout felbiquad_slicer

* synchronizer inputs
xlin bufin outin vddl 0 sg13g2_buf_1
xlout bufout outout vddl 0 sg13g2_buf_1

.control
set num_threads=1
save v(sip) v(sin) v(ip) v(in) v(n2p) v(n2n) v(rep) v(ren2) v(outin) v(outout) vddin#branch vddlin#branch vddout#branch vddlout#branch

* one period: input crossings at 10 and 60 us, node 2 crossings at 35 and 85 us
tran 5n 90u 0 20n
let iin = -(vddin#branch + vddlin#branch)
let iout = -(vddout#branch + vddlout#branch)

* off, out held low
meas tran offin avg iin from=2u to=4u
meas tran offout avg iout from=2u to=4u
meas tran lowin max v(outin) from=0 to=4u
meas tran lowout max v(outout) from=0 to=4u
let off_na = 1e9*offin
print off_na
let off_na = 1e9*offout
print off_na
let off_out_mv = 1000*lowin
print off_out_mv
let off_out_mv = 1000*lowout
print off_out_mv

* on, in each output state
meas tran onin_low avg iin from=6u to=9u
meas tran onin_high avg iin from=40u to=55u
meas tran onout_low avg iout from=20u to=33u
meas tran onout_high avg iout from=65u to=80u
let on_ua = 1e6*(onin_low + onin_high + abs(onin_low - onin_high))/2
print on_ua
let on_ua = 1e6*(onout_low + onout_high + abs(onout_low - onout_high))/2
print on_ua

* delays from the crossing at each slicer's own pins to out at vddl/2
let vdin = v(ip) - v(in)
let vdout = v(n2p) - v(n2n)
meas tran xin_r when vdin=0 rise=1 from=5u
meas tran xin_f when vdin=0 fall=1 from=5u
meas tran yin_r when v(outin)=half rise=1 from=5u
meas tran yin_f when v(outin)=half fall=1 from=5u
meas tran xout_r when vdout=0 rise=1 from=5u
meas tran xout_f when vdout=0 fall=1 from=5u
meas tran yout_r when v(outout)=half rise=1 from=5u
meas tran yout_f when v(outout)=half fall=1 from=5u
let delay_in_rise_ns = 1e9*(yin_r - xin_r)
let delay_in_fall_ns = 1e9*(yin_f - xin_f)
let delay_out_rise_ns = 1e9*(yout_r - xout_r)
let delay_out_fall_ns = 1e9*(yout_f - xout_f)
print delay_in_rise_ns delay_in_fall_ns delay_out_rise_ns delay_out_fall_ns
let delay_in_ns = (delay_in_rise_ns + delay_in_fall_ns)/2
let delay_out_ns = (delay_out_rise_ns + delay_out_fall_ns)/2
let delay_diff_ns = abs(delay_out_ns - delay_in_ns)
print delay_in_ns delay_out_ns delay_diff_ns

* edges, exactly one of each way per slicer
let hin = v(outin) gt half
let hout = v(outout) gt half
let last = length(hin) - 1
let stepin = hin[1,last] - hin[0,last-1]
let stepout = hout[1,last] - hout[0,last-1]
let edges_in = mean(abs(stepin))*last
let edges_out = mean(abs(stepout))*last
print edges_in edges_out

* kickback on node 2 against its replica, from 0.2 us before each output edge
let kickp = v(n2p) - v(rep)
let kickn = v(n2n) - v(ren2)
foreach edge yout_r yout_f
let before = $edge - 0.2u
let after = $edge + 1u
set from = "$&before"
set to = "$&after"
meas tran basep find kickp at=$from
meas tran basen find kickn at=$from
let devp = abs(kickp - basep)
let devn = abs(kickn - basen)
meas tran peakp max devp from=$from to=$to
meas tran peakn max devn from=$from to=$to
let kick_mv = 500*(peakp + peakn + abs(peakp - peakn))
print kick_mv
end

* trip points, each slicer swept up and then down over +-12 mv in 0.1 mv steps; a trip beyond 9 mv
* already fails the offset or the hysteresis row, and one beyond 12 mv leaves both unprinted
* a point that does not converge falls back to a transient operating point at the sources' time-zero values,
* so the sines are zeroed here and each trip is read on the sweep value, not on the pins
* newton can also land on a latch's unstable middle branch, so no point may leave a latch within 0.1 v of balance
let level = 2*half
alter ven dc = $&level
alter @vin[sin] = [ 0 0 10k 0 0 0 ]
alter @vout[sin] = [ 0 0 10k 0 0 0 ]
option itl1=500 itl2=2000
save v(outin) v(outout) v(xsin.a3) v(xsin.b3) v(xsout.a3) v(xsout.b3)
set latched = 1
* written out per slicer: inside a foreach loop meas finds no vector made by let
dc vin -12m 12m 0.1m
meas dc up when v(outin)=half rise=1
set up_in = "$&up"
let gap = abs(v(xsin.a3) - v(xsin.b3))
meas dc gap_min min gap
if gap_min < 0.1
set latched = 0
end
dc vin 12m -12m -0.1m
meas dc down when v(outin)=half fall=1
set down_in = "$&down"
let gap = abs(v(xsin.a3) - v(xsin.b3))
meas dc gap_min min gap
if gap_min < 0.1
set latched = 0
end
dc vout -12m 12m 0.1m
meas dc up when v(outout)=half rise=1
set up_out = "$&up"
let gap = abs(v(xsout.a3) - v(xsout.b3))
meas dc gap_min min gap
if gap_min < 0.1
set latched = 0
end
dc vout 12m -12m -0.1m
meas dc down when v(outout)=half fall=1
set down_out = "$&down"
let gap = abs(v(xsout.a3) - v(xsout.b3))
meas dc gap_min min gap
if gap_min < 0.1
set latched = 0
end
if $latched
let offset_mv = 500*abs($up_in + $down_in)
print offset_mv
let offset_mv = 500*abs($up_out + $down_out)
print offset_mv
let hysteresis_mv = 1000*($up_in - $down_in)
print hysteresis_mv
let hysteresis_mv = 1000*($up_out - $down_out)
print hysteresis_mv
else
echo "error: a trip sweep point left a latch near balance, so the trip points are not valid"
end

* input capacitance of each pin, differential drive at 10 khz, on and off
foreach state 1 0
let level = 2*half*$state
alter ven dc = $&level
ac lin 1 10k 10k
let cp = imag((v(sip) - v(ip))/10k/v(ip))/(2*pi*10k)
let cn = imag((v(sin) - v(in))/10k/v(in))/(2*pi*10k)
let cmax = 1e15*(cp + cn + abs(cp - cn))/2
set c_$state = "$&cmax"
end
let cin_ff = $c_1
print cin_ff
let cin_ff = $c_0
print cin_ff
let cin_change_ff = abs($c_1 - $c_0)
print cin_change_ff
.endc
.end
