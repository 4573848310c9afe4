* felbiquad_gm
.subckt felbiquad_gm vdd vss inp inn outp outn vtune vaux vbp vbpc vbnc vcmfb
xmainnp dp inp tp vss sg13_hv_nmos w=6u l=8u ng=2 ; area for flicker
xdegp tp sp vss rppd w=0.5u l=67u
xmainpp vss vtune sp sp sg13_hv_pmos
+ w=18u l=8u ng=2
xdiodep dp dp vdd vdd sg13_hv_pmos w=32u l=8u ng=8
xslave1p s1p dp vdd vdd sg13_hv_pmos w=16u l=8u ng=4
xscas1p outp vbpc s1p vdd sg13_hv_pmos w=4u l=1u
xfixp outp vbp vdd vdd sg13_hv_pmos w=8.7u l=16u
xtrimp outp vcmfb vss vss sg13_hv_nmos w=2u l=16u
.ends felbiquad_gm
