* the chip's own bias block, cell pins held by sources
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
xbias vdd 0 ibias vzero vcm vbp vbpc vbnc vbtail vbtailc felbiquad_bias

* auxiliary gate: a series source lifts it to vdd to cut the auxiliary pair off
vauxcut vaux vauxd 0

* inputs at vcm + vc +- vd/2
vd vd 0 dc 0 ac 1
vc vc 0 dc 0
binp inp 0 v = v(vcm) + v(vc) + v(vd)/2
binn inn 0 v = v(vcm) + v(vc) - v(vd)/2

* outputs at cmx +- vo/2, cmx held at vcm + voc through rhold, or left free when it is raised
vo vo 0 dc 0
voc voc 0 dc 0
bcmp cmp cmx v = v(vo)/2
bcmn cmn cmx v = -v(vo)/2
bref ref 0 v = v(vcm) + v(voc)
rhold cmx ref 1
voutp outp cmp 0
voutn outn cmn 0
hsensep sensep 0 voutp 1
hsensen sensen 0 voutn 1
