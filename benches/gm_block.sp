gm_block: felbiquad_gm dc transfer on ideal bias, cubic fit, supply current, excess phase and noise

.param iside=1.08u vslavep=0.35

xgm vddgm 0 inp inn outp outn vtune vaux vbp vbpc vbnc vcmfb felbiquad_gm
vsupply vdd vddgm 0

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
set supply_all = "$&i(vsupply)"
print vcm icm_na vbpc_drop vbnc_rise vcmfb_v
set vddv = "$&v(vdd)"

* supply current split, auxiliary pair cut off, then the main pair too
* the cell draws 4 iside + 2 ifix from vdd (both diodes, four half-side slaves, both fixed sources),
* so the split needs no device probe and holds on the extracted cell
alter vaux dc = $vddv
op
set supply_main = "$&i(vsupply)"
alter vtune dc = $vddv
op
set supply_none = "$&i(vsupply)"
alter vaux dc = 0.42
alter vtune dc = 0.12
let supply_ua = 1e6*$supply_all
let iside_ua = 1e6*($supply_main - $supply_none)/4
let iaux_pct = 100*($supply_all - $supply_main)/($supply_main - $supply_none)
let ifix_na = 1e9*$supply_none/2
print supply_ua iside_ua iaux_pct ifix_na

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
.include $ROOT/benches/gm_fit.inc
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

* excess phase: lag of the output current into the held outputs at 10 khz, against 10 hz
ac dec 10 10 10k
let phase = 180/pi*cph((i(voutp) - i(voutn))/v(vd))
meas ac phase_low find phase at=10
meas ac phase_f0 find phase at=10k
let excess_phase_deg = phase_low - phase_f0
print excess_phase_deg

* input-referred noise, 1 hz to 10 khz
noise v(sensep,sensen) vd dec 20 1 10k
let vn_cell_uvrms = 1e6*inoise_total
print vn_cell_uvrms
.endc
.end
