save v(sip) v(sin) v(ip) v(in) v(n2p) v(n2n) v(rep) v(ren2) v(outin) v(outout) vddin#branch vddlin#branch vddout#branch vddlout#branch

* one period: input crossings at 10 and 60 us, node 2 crossings at 35 and 85 us
tran 5n 90u 0 20n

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
