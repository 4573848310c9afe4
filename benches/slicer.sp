slicer: the input and output slicers on their own tones, delay match, trip points, currents, input capacitance and kickback
.include $ROOT/benches/slicer_circuit.inc

.control
set num_threads=1
.include $ROOT/benches/slicer_delay.inc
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

* trip points, each slicer swept up and then down over +-9 mv in 0.2 mv steps. a trip beyond 9 mv would
* fail the offset or the hysteresis row, and outside the sweep it leaves both unprinted, which fails them too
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
dc vin -9m 9m 0.2m
meas dc up when v(outin)=half rise=1
set up_in = "$&up"
let gap = abs(v(xsin.a3) - v(xsin.b3))
meas dc gap_min min gap
if gap_min < 0.1
set latched = 0
end
dc vin 9m -9m -0.2m
meas dc down when v(outin)=half fall=1
set down_in = "$&down"
let gap = abs(v(xsin.a3) - v(xsin.b3))
meas dc gap_min min gap
if gap_min < 0.1
set latched = 0
end
dc vout -9m 9m 0.2m
meas dc up when v(outout)=half rise=1
set up_out = "$&up"
let gap = abs(v(xsout.a3) - v(xsout.b3))
meas dc gap_min min gap
if gap_min < 0.1
set latched = 0
end
dc vout 9m -9m -0.2m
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
