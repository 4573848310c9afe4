* -3 db cutoff at the present code with the running sampler's averaged load
* exact_cutoff_hz scales it by the -90 degree point, the cutoff that a trim without code steps would give
.control
alterparam samp=0
alterparam averaged=1
reset
ac dec 200 1k 100k
let gain = db((v(outp)-v(outn))/v(d))
let drop = gain - (gain[0] - 3.0103)
let lag = 180/pi*cph((v(outp)-v(outn))/v(d))
meas ac cutoff_hz when drop=0 fall=1
meas ac quadrature_hz when lag=-90 fall=1
let exact_cutoff_hz = 1e4*cutoff_hz/quadrature_hz
print exact_cutoff_hz
.endc
