* a node's two cells and its cmfb, the cells' outputs on the held node
.include $ROOT/benches/cell_fixture.inc
xgma vdd 0 inp inn outp outn vtune vaux vbp vbpc vbnc drive felbiquad_gm
xgmb vdd 0 inp inn outp outn vtune vaux vbp vbpc vbnc drive felbiquad_gm
xcm vdd 0 outp outn vcm vcm vbtail vbtailc vbpc vbnc drive felbiquad_cmfb

.control
dc voc -0.02 0.02 0.04
let iside = (i(voutp) + i(voutn))/2
let g_cm = -(iside[1] - iside[0])/0.04
print g_cm
set g_cm = "$&g_cm"

* The node's common mode against its own differential swing, with the common mode left free as in
* the filter. The cmfb's sense pairs lose their gain at the swing's peaks, so the output stages'
* own balance then sets the common mode, and a held node would hide it.
* the rest point lies off vcm by what is left of the cmfb's offset, and the next cells' gm follows it
* fit: rise = a2 vo^2 + a4 vo^4 from the rest value, as node currents g_cm a2 and g_cm a4
alter rhold = 1e15
op
let cm_rest = v(cmx) - v(vcm)
print cm_rest
set s4 = 0
set s6 = 0
set s8 = 0
set b2 = 0
set b4 = 0
foreach end 0.5 -0.5
  let step = $end/25
  dc vo 0 $end $&step
  let free = v(cmx)
  let rise = free - free[0]
  let x2 = v(vo)*v(vo)
  let sum = $s4 + mean(x2*x2)
  set s4 = "$&sum"
  let sum = $s6 + mean(x2*x2*x2)
  set s6 = "$&sum"
  let sum = $s8 + mean(x2*x2*x2*x2)
  set s8 = "$&sum"
  let sum = $b2 + mean(x2*rise)
  set b2 = "$&sum"
  let sum = $b4 + mean(x2*x2*rise)
  set b4 = "$&sum"
end
let det = $s4*$s8 - $s6*$s6
let k2_node = $g_cm*($b2*$s8 - $b4*$s6)/det
let k4_node = $g_cm*($s4*$b4 - $s6*$b2)/det
print k2_node k4_node
.endc
