* least-squares fit of icm = c0 + k2 x^2 over +-0.5 v of source $sweep, kept as k2fit
* each half sweeps out from 0, as in the cubic fit
set m2 = 0
set m4 = 0
set mc = 0
set m2c = 0
foreach end 0.5 -0.5
  let step = $end/50
  dc $sweep 0 $end $&step
  let icm = (i(voutp) + i(voutn))/2
  let x2 = v($sweep)*v($sweep)
  let sum = $m2 + mean(x2)/2
  set m2 = "$&sum"
  let sum = $m4 + mean(x2*x2)/2
  set m4 = "$&sum"
  let sum = $mc + mean(icm)/2
  set mc = "$&sum"
  let sum = $m2c + mean(x2*icm)/2
  set m2c = "$&sum"
end
let fit = ($m2c - $m2*$mc)/($m4 - $m2*$m2)
set k2fit = "$&fit"
