* -3 db cutoff at the present code, sampler tracking and holding
.control
foreach sampler 1 0
  alterparam samp=$sampler
  reset
  ac dec 200 1k 100k
  let gain = db((v(outp)-v(outn))/v(d))
  let drop = gain - (gain[0] - 3.0103)
  meas ac cutoff_hz when drop=0 fall=1
end
.endc
