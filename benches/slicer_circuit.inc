.csparam half = {vddl/2}

* supplies, each slicer on sources of its own so that its currents can be read
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vddin vddin 0 {vdd}
vddlin vddlin 0 {vddl}
vddout vddout 0 {vdd}
vddlout vddlout 0 {vddl}

* bias and the dac's vzero tap at code 32
ib 0 ibias 1u
rib ibias 0 100meg
cib ibias 0 1p
xbias vdd 0 ibias vzero vcm vbp vbpc vbnc vbtail vbtailc felbiquad_bias
xdac vdd 0 vbp vbpc trim0 trim1 trim2 trim3 trim4 trim5 vtune vzero vaux felbiquad_dac
rt0 0 trim0 1k
rt1 0 trim1 1k
rt2 0 trim2 1k
rt3 0 trim3 1k
rt4 0 trim4 1k
rt5 vddl trim5 1k
.nodeset v(ibias)=1.6 v(vcm)=2.0

* the filter's gate loads on vbp and vbtail: eight fixed sources of the cells and four cmfb tails
xlp1 0 vbp vdd vdd sg13_hv_pmos w=8.7u l=16u
xlp2 0 vbp vdd vdd sg13_hv_pmos w=8.7u l=16u
xlp3 0 vbp vdd vdd sg13_hv_pmos w=8.7u l=16u
xlp4 0 vbp vdd vdd sg13_hv_pmos w=8.7u l=16u
xlp5 0 vbp vdd vdd sg13_hv_pmos w=8.7u l=16u
xlp6 0 vbp vdd vdd sg13_hv_pmos w=8.7u l=16u
xlp7 0 vbp vdd vdd sg13_hv_pmos w=8.7u l=16u
xlp8 0 vbp vdd vdd sg13_hv_pmos w=8.7u l=16u
xlt1 vdd vbtail 0 0 sg13_hv_nmos w=8u l=16u ng=2
xlt2 vdd vbtail 0 0 sg13_hv_nmos w=8u l=16u ng=2
xlt3 vdd vbtail 0 0 sg13_hv_nmos w=8u l=16u ng=2
xlt4 vdd vbtail 0 0 sg13_hv_nmos w=8u l=16u ng=2

* enable through 1 kohm, high from 4 us
* dc 0 puts the transient's operating point in the off state, where it converges at every corner; the sweeps and the .ac alter it
ven enl 0 dc 0 pwl(0 0 4u 0 4.02u {vddl})
ren enl en 1k

* tester drive, 0.5 v amplitude at 10 khz, 10 kohm a side, rising crossing at 10 us
ecm vcms 0 vcm 0 1
vin din 0 dc 0 ac 1 sin(0 0.5 10k 0 0 -36)
eip sip vcms din 0 0.5
ein sin vcms din 0 -0.5
rip sip ip 10k
rin sin in 10k

* node 2, 45 pf a side behind 250 kohm, 0.35 v amplitude and 90 degrees behind the input
* the source is raised by 1/0.8166 and advanced by 35.3 degrees for the rc divider at 10 khz
vout dout 0 dc 0 sin(0 0.4286 10k 0 0 -90.7)
eop sop vcms dout 0 0.5
eon son vcms dout 0 -0.5
rop sop n2p 250k
ron son n2n 250k
xcp n2p 0 cap_cmim w=173u l=173u
xcn n2n 0 cap_cmim w=173u l=173u

* replica of node 2 without a slicer, the reference for the kickback
rrp sop rep 250k
rrn son ren2 250k
xcrp rep 0 cap_cmim w=173u l=173u
xcrn ren2 0 cap_cmim w=173u l=173u

* the two slicers
xsin vddin 0 vddlin ip in en vbp vbtail outin felbiquad_slicer
xsout vddout 0 vddlout n2p n2n en vbp vbtail outout felbiquad_slicer

* synchronizer inputs
xlin bufin outin vddl 0 sg13g2_buf_1
xlout bufout outout vddl 0 sg13g2_buf_1
