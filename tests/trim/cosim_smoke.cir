felbiquad trim engine under d_cosim, ideal filter stand-in

* -90 degrees falls at code 37.3 of the stand-in
.param fc0 = {1e4 / (1 + 0.008 * 5.3)}

* tester tone and a filtered copy whose lag follows the trim code
vin in 0 sin(0 0.5 10k)
.func ratio(c) {1e4 / (fc0 * (1 + 0.008 * (c - 32)))}
.func lag(c) {pi / 2 - atan((1 - ratio(c) * ratio(c)) / (sqrt(2) * ratio(c)))}
bout out 0 v = 0.5 * sin(2 * pi * 10k * time
+ - lag(32 * v(a5) + 16 * v(a4) + 8 * v(a3) + 4 * v(a2) + 2 * v(a1) + v(a0)))

* tester comparators
acomp [in out] [in_sign out_sign] comparator
.model comparator adc_bridge in_low = 0 in_high = 0

atrim [in_sign out_sign] [t5 t4 t3 t2 t1 t0 done fail] engine
.model engine d_cosim simulation = "ivlng" sim_args = ["build/trim/felbiquad_trim_cosim.vvp"]

abits [t5 t4 t3 t2 t1 t0 done fail] [a5 a4 a3 a2 a1 a0 adone afail] bits
.model bits dac_bridge out_low = 0 out_high = 1

* breakpoints 0.5 ns after each 20 us strobe of the wrapper
vstrobe strobe 0 pulse(0 1 0.5n 1n 1n 1n 20u)
rstrobe strobe 0 1meg

* The adc bridges switch only at analog time points, so the 50 ns step
* bounds each comparator edge error at 0.13 count. With -D pilot the run
* stops after two codes, which end at 0.875 ms.
.control
set num_threads=1
if $?pilot
  tran 50n 0.9m 0 50n
else
  tran 50n 4m 0 50n
end
rusage time totaltime tranpoints
eprint t5 t4 t3 t2 t1 t0 done fail
if $?pilot
  quit
end
let code = 32 * v(a5) + 16 * v(a4) + 8 * v(a3) + 4 * v(a2) + 2 * v(a1) + v(a0)
meas tran final_code find code at = 3.9m
meas tran final_done find v(adone) at = 3.9m
meas tran final_fail find v(afail) at = 3.9m
.endc

.end
