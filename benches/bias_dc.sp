bias and dac operating point
.param code=32
vdd vdd 0 {vdd}
ib 0 ibias 1u
rib ibias 0 100meg
xbias vdd 0 ibias vzero vcm vbp vbpc vbnc vbtail vbtailc felbiquad_bias
xdac vdd 0 vbp vbpc t0 t1 t2 t3 t4 t5 vtune vzero vaux felbiquad_dac
.include $ROOT/benches/code.inc
.control
op
let isup = -i(vdd)*1e6
let vcm_v = v(vcm)
let vbpc_drop = v(vdd)-v(vbpc)
let vbnc_v = v(vbnc)
let vbp_drop = v(vdd)-v(vbp)
let vbtail_v = v(vbtail)
let vzero_v = v(vzero)
let vaux_v = v(vaux)
print vcm_v vbpc_drop vbnc_v vbp_drop vbtail_v vzero_v vaux_v isup
alterparam code=0
reset
op
let vtune0 = v(vtune)
alterparam code=63
reset
op
let vtune63 = v(vtune)
let step_mv = (op2.vtune0-vtune63)/63*1000
print op2.vtune0 vtune63 step_mv
.endc
.end
