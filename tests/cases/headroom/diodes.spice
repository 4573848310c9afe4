* felbiquad_gm
.subckt felbiquad_gm vdd vss inp inn outp outn vtune vaux vbp vbpc vbnc vcmfb
xdiodep dp dp vdd vdd sg13_hv_pmos w=32u l=8u ng=8
xfixp outp vbp vdd vdd sg13_hv_pmos w=8.7u l=16u
.ends felbiquad_gm
