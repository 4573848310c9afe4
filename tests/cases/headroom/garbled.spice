* felbiquad_gm
.subckt felbiquad_gm vdd vss inp inn outp outn vtune vaux vbp vbpc vbnc vcmfb
xmainnp dp inp tp vss sg13_hv_nmos w=6u l=8u ng=2
xslave1p s1p dp vdd sg13_hv_pmos w=16u l=8u ng=4
.ends felbiquad_gm
