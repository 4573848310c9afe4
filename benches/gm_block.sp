gm_dc: felbiquad_gm dc transfer, cubic fit, noise and saturation margins

.param iside=1.08u vslavep=0.35

xgm vdd 0 inp inn outp outn vtune vaux vbp vbpc vbnc vcmfb felbiquad_gm

* vcm from a replica of one main side
irep vdd vcmr {iside}
xrepn vcmr vcmr trep 0 sg13_hv_nmos w=6u l=8u
xrepr trep srep 0 rppd w=0.5u l=67u
xrepp 0 vzero srep srep sg13_hv_pmos w=18u l=8u
vzero vzero 0 0.12
.nodeset v(vcmr)=2.0 v(trep)=1.0 v(srep)=1.0

* inputs at vcm +- vd/2, outputs held at vcm +- vofs
vd vd 0 dc 0 ac 1
vofs vofs 0 0
binp inp 0 v = v(vcmr) + v(vd)/2
binn inn 0 v = v(vcmr) - v(vd)/2
bcmp cmp 0 v = v(vcmr) + v(vofs)
bcmn cmn 0 v = v(vcmr) - v(vofs)
voutp outp cmp 0
voutn outn cmn 0
hsensep sensep 0 voutp 1
hsensen sensen 0 voutn 1

* tuning gates
vtune vtune 0 0.12
vaux vaux 0 0.42

* fixed-source gate
ibp vbp 0 1u
xbp vbp vbp vdd vdd sg13_hv_pmos w=4u l=4u

* cascode gates
* the pmos replica cascode at the slave current puts the slave vds at vslavep at every corner, and
* the nmos one is the bias block's stack of the cross mirror's diode and cascode
vrcp vdd rcp {vslavep}
xrcp vbpc vbpc rcp vdd sg13_hv_pmos w=4u l=1u
ircp vbpc 0 {iside/2}
xrcn vbnc vbnc rcn 0 sg13_hv_nmos w=4u l=1u
xrcm rcn rcn 0 0 sg13_hv_nmos w=4u l=24u
ircn vdd vbnc {iside/2}

* vcmfb
* a replica trim pair held at vcm by a high-gain source makes the sink equal the fixed source at rest.
xfixr sr vbp vdd vdd sg13_hv_pmos w=8.7u l=16u
xtrimr sr vcmfb 0 0 sg13_hv_nmos w=2u l=16u
ecmfb vcmfb 0 sr vcmr 100

vdd vdd 0 {vdd}

.control
set num_threads=1

* rest point
op
let vcm = v(vcmr)
let icm_na = 1e9*(i(voutp) + i(voutn))/2
let vbpc_drop = v(vdd) - v(vbpc)
let vbnc_rise = v(vbnc)
let vcmfb_v = v(vcmfb)
let iside_ua = 1e6*@n.xgm.xmainnp.nsg13_hv_nmos[ids]
let iaux_pct = 100*@n.xgm.xauxnp.nsg13_hv_nmos[ids]/@n.xgm.xmainnp.nsg13_hv_nmos[ids]
let ifix_na = 1e9*@n.xgm.xfixp.nsg13_hv_pmos[ids]
let vov_main = @n.xgm.xmainnp.nsg13_hv_nmos[vgt] + @n.xgm.xmainpp.nsg13_hv_pmos[vgt]
print vcm icm_na vbpc_drop vbnc_rise vcmfb_v iside_ua iaux_pct ifix_na vov_main
set vddv = "$&v(vdd)"

* least-squares fit of i = g1 vd + g3 vd^3 over +-0.5 v
* cases: auxiliary on, auxiliary cut off, vtune 0.02, vtune 0.22
foreach case 1 2 3 4
if $case = 2
alter vaux dc = $vddv
end
if $case = 3
alter vaux dc = 0.42
alter vtune dc = 0.02
end
if $case = 4
alter vtune dc = 0.22
end
dc vd -0.5 0.5 0.01
let idiff = i(voutp) - i(voutn)
let x = v(vd)
let s2 = mean(x*x)
let s4 = mean(x*x*x*x)
let s6 = mean(x*x*x*x*x*x)
let b1 = mean(x*idiff)
let b3 = mean(x*x*x*idiff)
let det = s2*s6 - s4*s4
let g1 = (b1*s6 - b3*s4)/det
let g3 = (s2*b3 - s4*b1)/det
set g1_$case = "$&g1"
set g3_$case = "$&g3"
end
alter vtune dc = 0.12

let gm_us = 1e6*$g1_1
let g3_on = $g3_1
let g3_off = $g3_2
let cubic_ratio = abs($g3_1)/abs($g3_2)
let gm_lo_us = 1e6*$g1_3
let gm_hi_us = 1e6*$g1_4
let g3_lo = $g3_3
let g3_hi = $g3_4
let hd3_dbc = 20*log10(abs($g3_1)*0.25/(4*$g1_1))
let hd3_off_dbc = 20*log10(abs($g3_2)*0.25/(4*$g1_2))
print gm_us g3_on g3_off cubic_ratio gm_lo_us gm_hi_us g3_lo g3_hi hd3_dbc hd3_off_dbc

* input-referred noise, 1 hz to 10 khz
noise v(sensep,sensen) vd dec 20 1 10k
let vn_cell_uvrms = 1e6*inoise_total
print vn_cell_uvrms

* saturation margins at both swing ends, each output at vcm +- 0.25 v
set nvds = ".nsg13_hv_nmos[vds]"
set nvdsat = ".nsg13_hv_nmos[vdss]"
set pvds = ".nsg13_hv_pmos[vds]"
set pvdsat = ".nsg13_hv_pmos[vdss]"
set nmoslist = ( xmainnp xmainnn xauxnp xauxnn xndiodep xnslavep xnscasp xndioden xnslaven xnscasn xtrimp xtrimn )
set pmoslist = ( xmainpp xmainpn xauxpp xauxpn xdiodep xdioden xslave1p xscas1p xslave2p xscas2p xslave1n xscas1n xslave2n xscas2n xfixp xfixn )
set worst = 10
set worstdev = none
foreach vdv 0.5 -0.5
foreach ofs 0.25 -0.25
alter vd dc = $vdv
alter vofs dc = $ofs
op
foreach dev $nmoslist
set inst = "@n.xgm.$dev"
let margin = $inst$nvds - $inst$nvdsat
if margin < $worst
set worst = "$&margin"
set worstdev = "$dev at vd $vdv, vofs $ofs"
end
end
foreach dev $pmoslist
set inst = "@n.xgm.$dev"
let margin = $inst$pvds - $inst$pvdsat
if margin < $worst
set worst = "$&margin"
set worstdev = "$dev at vd $vdv, vofs $ofs"
end
end
end
end
let sat_margin_mv = 1000*$worst
print sat_margin_mv
echo "least margin: $worstdev"
.endc
.end
