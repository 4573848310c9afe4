* felbiquad hierarchy, cells as placeholders
.subckt felbiquad vdd vss inp inn outp outn
xcore vdd vss inp inn outp outn
+ felbiquad_core
.ends

.subckt felbiquad_core vdd vss inp inn outp outn
xbias vdd vss vbp felbiquad_bias
xgm1 vdd vss inp inn n1p n1n felbiquad_gm
xcm1 vdd vss n1p n1n felbiquad_cmfb
xpair vdd vss n1p n1n outp outn pair
xc1p n1p vss cap_cmim w=57.7u l=57.7u
.ends

.subckt pair vdd vss inp inn outp outn
xgm3 vdd vss inp inn outp outn
+ felbiquad_gm
xgm4 vdd vss outn outp outp outn felbiquad_gm
.ends
