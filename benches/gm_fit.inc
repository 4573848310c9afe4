* least-squares fit of idiff = g1 vd + g3 vd^3 over +-0.5 v, kept as g1_$case and g3_$case
* each half sweeps out from vd = 0, whose operating point converges where a cold start at -0.5 v may not
set s2 = 0
set s4 = 0
set s6 = 0
set b1 = 0
set b3 = 0
foreach end 0.5 -0.5
  let step = $end/50
  dc vd 0 $end $&step
  let idiff = i(voutp) - i(voutn)
  let x = v(vd)
  let sum = $s2 + mean(x*x)
  set s2 = "$&sum"
  let sum = $s4 + mean(x*x*x*x)
  set s4 = "$&sum"
  let sum = $s6 + mean(x*x*x*x*x*x)
  set s6 = "$&sum"
  let sum = $b1 + mean(x*idiff)
  set b1 = "$&sum"
  let sum = $b3 + mean(x*x*x*idiff)
  set b3 = "$&sum"
end
let det = $s2*$s6 - $s4*$s4
let g1 = ($b1*$s6 - $b3*$s4)/det
let g3 = ($s2*$b3 - $s4*$b1)/det
set g1_$case = "$&g1"
set g3_$case = "$&g3"
