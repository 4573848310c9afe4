.control
* cubic fit at the trimmed code
set case = t
.include $ROOT/benches/gm_fit.inc
let g3 = $g3_t
print g3

* the same transfer for the model's cubic, which is taken at the 0.5 v peak that every cell sees
set wr_vecnames
set wr_singlescale
dc vd 0 0.5 0.005
let idiff = i(voutp) - i(voutn)
wrdata cubic_up.txt idiff
dc vd 0 -0.5 -0.005
let idiff = i(voutp) - i(voutn)
wrdata cubic_down.txt idiff

* common-mode output against the differential input
set sweep = vd
.include $ROOT/benches/quad_fit.inc
let k2 = $k2fit
print k2

* input common mode 20 mv either side of vcm
alter vc dc = 0.02
dc vd -0.01 0.01 0.02
let idiff = i(voutp) - i(voutn)
let g = (idiff[1] - idiff[0])/0.02
set g1_up = "$&g"
let icm = mean((i(voutp) + i(voutn))/2)
set icm_up = "$&icm"
alter vc dc = -0.02
dc vd -0.01 0.01 0.02
let idiff = i(voutp) - i(voutn)
let g = (idiff[1] - idiff[0])/0.02
set g1_down = "$&g"
let icm = mean((i(voutp) + i(voutn))/2)
set icm_down = "$&icm"
alter vc dc = 0
let g1_cm_slope = 2*($g1_up - $g1_down)/(0.04*($g1_up + $g1_down))
let g_cm_in = ($icm_up - $icm_down)/0.04
print g1_cm_slope g_cm_in

* differential output conductance
dc vo -0.02 0.02 0.04
let idiff = i(voutp) - i(voutn)
let go = -(idiff[1] - idiff[0])/0.04
print go

* excess phase: lag of the output current at 10 khz against 10 hz
ac dec 10 10 10k
let phase = 180/pi*cph((i(voutp) - i(voutn))/v(vd))
meas ac phase_low find phase at=10
meas ac phase_f0 find phase at=10k
let excess_phase_deg = phase_low - phase_f0
print excess_phase_deg

* input-referred noise, as a white density over 1 hz to 10 khz
noise v(sensep,sensen) vd dec 10 1 10k
let noise_density = inoise_total^2/(1e4 - 1)
print noise_density

* every code's taps, from the dac deck
