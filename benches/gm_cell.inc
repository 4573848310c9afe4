* one felbiquad_gm on its own copy of the bias block
.include $ROOT/benches/cell_fixture.inc
xgm vdd 0 inp inn outp outn vtune vaux vbp vbpc vbnc vcmfb felbiquad_gm

* vcmfb: a replica trim pair held at vcm makes the sink equal the fixed source
xfixr sr vbp vdd vdd sg13_hv_pmos w=8.7u l=16u
xtrimr sr vcmfb 0 0 sg13_hv_nmos w=2u l=16u
ecmfb vcmfb 0 sr vcm 100
