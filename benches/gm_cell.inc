* one felbiquad_gm on its own copy of the bias block and dac at the trimmed code
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
ib 0 ibias 1u
rib ibias 0 100meg
cib ibias 0 1p
.nodeset v(ibias)=1.6
rt0 t0 trim0 1k
rt1 t1 trim1 1k
rt2 t2 trim2 1k
rt3 t3 trim3 1k
rt4 t4 trim4 1k
rt5 t5 trim5 1k
xbias vdd 0 ibias vzero vcm vbp vbpc vbnc vbtail felbiquad_bias
xdac vdd 0 vbp vbpc trim0 trim1 trim2 trim3 trim4 trim5 vtune vzero vauxd felbiquad_dac
xgm vdd 0 inp inn outp outn vtune vaux vbp vbpc vbnc vcmfb felbiquad_gm

* auxiliary gate: a series source lifts it to vdd to cut the auxiliary pair off
vauxcut vaux vauxd 0

* inputs at vcm +- vd/2, outputs held at vcm
vd vd 0 dc 0
binp inp 0 v = v(vcm) + v(vd)/2
binn inn 0 v = v(vcm) - v(vd)/2
ecm cm 0 vcm 0 1
voutp outp cm 0
voutn outn cm 0

* vcmfb: a replica trim pair held at vcm makes the sink equal the fixed source
xfixr sr vbp vdd vdd sg13_hv_pmos w=8.7u l=16u
xtrimr sr vcmfb 0 0 sg13_hv_nmos w=2u l=16u
ecmfb vcmfb 0 sr vcm 100

.control
set num_threads=1
op
let vcm_v = v(vcm)
let vtune_v = v(vtune)
let vaux_v = v(vauxd)
let vaux_over_vtune = v(vauxd) - v(vtune)
print vcm_v vtune_v vaux_v vaux_over_vtune
let cut = v(vdd) - v(vauxd)
set cut = "$&cut"
let vlogic = v(vddl)
set vlogic = "$&vlogic"

* auxiliary on and cut off at the trimmed code, then the trim range's ends with it on
foreach case 1 2 3 4
  if $case = 2
    alter vauxcut dc = $cut
  end
  if $case = 3
    alter vauxcut dc = 0
    foreach pin 0 1 2 3 4 5
      alter vt$pin dc = 0
    end
  end
  if $case = 4
    foreach pin 0 1 2 3 4 5
      alter vt$pin dc = $vlogic
    end
  end
.include $ROOT/benches/gm_fit.inc
end

let gm_us = 1e6*$g1_1
let g3_on = $g3_1
let g3_off = $g3_2
let cubic_ratio = abs($g3_1)/abs($g3_2)
let hd3_dbc = 20*log10(abs($g3_1)*0.25/(4*$g1_1))
let hd3_off_dbc = 20*log10(abs($g3_2)*0.25/(4*$g1_2))
let gm_code0_us = 1e6*$g1_3
let gm_code63_us = 1e6*$g1_4
print gm_us g3_on g3_off cubic_ratio hd3_dbc hd3_off_dbc gm_code0_us gm_code63_us
.endc
