* felbiquad_cmfb, extracted by Magic
.subckt felbiquad_cmfb vdd vss outp outn vcm vbtail vcmfb
X0 sum outp ta vss sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=1u l=20u pre_layout=0
.ends

* felbiquad_gm, extracted by Magic
.subckt felbiquad_gm vdd vss inp inn outp outn vtune vaux vbp vbpc vbnc vcmfb
X0 dp dp vdd vdd sg13_hv_pmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=8u pre_layout=0
X1 vdd dp dp vdd sg13_hv_pmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=8u pre_layout=0
X2 tp inp dp vss sg13_hv_nmos ad=1.02p pd=6.68u as=1.02p ps=6.68u w=3u l=8u pre_layout=0
X3 dp inp tp vss sg13_hv_nmos ad=1.02p pd=6.68u as=1.02p ps=6.68u w=3u l=8u pre_layout=0
X4 sp tp vss rppd l=67u w=0.5u
X5 vss vss vss vss sg13_hv_nmos ad=0.17p pd=1.68u as=0 ps=0 w=0.5u l=8u pre_layout=0
X6 vdd vbp outp vdd sg13_hv_pmos ad=2.958p pd=18.08u as=2.958p ps=18.08u w=8.7u l=16u pre_layout=0
X7 vss vcmfb outp vss sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=16u pre_layout=0
X8 s1p vbpc outp vdd sg13_hv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=1u pre_layout=0
X9 sp vtune vss sp sg13_hv_pmos ad=3.06p pd=18.68u as=3.06p ps=18.68u w=9u l=8u pre_layout=0
X10 vdd vdd vdd vdd sg13_hv_pmos ad=0.76p pd=4.38u as=0 ps=0 w=4u l=8u pre_layout=0
C0 dp vss 2.1f
C1 outp vdd 0.4f
.ends
