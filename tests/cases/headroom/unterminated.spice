* felbiquad_gm
.subckt felbiquad_gm vdd vss inp inn outp outn vtune vaux vbp vbpc vbnc vcmfb
xmainnp dp inp tp vss sg13_hv_nmos w=6u l=8u ng=2
