.subckt felbiquad vdd vss vddl inp inn outp outn vcm ibias trim0 trim1 trim2 trim3 trim4 trim5
+ trim_en in_sign out_sign
xcore vdd vss vddl inp inn outp outn vcm ibias trim0 trim1 trim2 trim3 trim4 trim5
+ trim_en in_sign out_sign vcmfb1 vcmfb1 vcmfb2 vcmfb2 felbiquad_core
.ends

* the core brings each common-mode loop out as a drive and a load pin, so the cmfb testbench can open it
.subckt felbiquad_core vdd vss vddl inp inn outp outn vcm ibias trim0 trim1 trim2 trim3 trim4 trim5
+ trim_en in_sign out_sign drive1 load1 drive2 load2

* bias and trim
xbias vdd vss ibias vzero vcm vbp vbpc vbnc vbtail felbiquad_bias
xdac vdd vss vbp vbpc trim0 trim1 trim2 trim3 trim4 trim5 vtune vzero vaux felbiquad_dac

* integrator 1
xgm1 vdd vss inp inn n1p n1n vtune vaux vbp vbpc vbnc load1 felbiquad_gm
xgm2 vdd vss outn outp n1p n1n vtune vaux vbp vbpc vbnc load1 felbiquad_gm
xcm1 vdd vss n1p n1n vcm vbtail drive1 felbiquad_cmfb

* integrator 2, gm4 damps
xgm3 vdd vss n1p n1n outp outn vtune vaux vbp vbpc vbnc load2 felbiquad_gm
xgm4 vdd vss outn outp outp outn vtune vaux vbp vbpc vbnc load2 felbiquad_gm
xcm2 vdd vss outp outn vcm vbtail drive2 felbiquad_cmfb

* slicers for the trim, input pair and node 2
xsin vdd vss vddl inp inn trim_en vbp vbtail in_sign felbiquad_slicer
xsout vdd vss vddl outp outn trim_en vbp vbtail out_sign felbiquad_slicer

* c1, 90 pf a side: 5 pf grounded, 42.5 pf floating
* floating halves are placed in anti-parallel so each side carries one bottom plate
xc1p n1p vss cap_cmim w=57.7u l=57.7u
xc1n n1n vss cap_cmim w=57.7u l=57.7u
xc1a n1p n1n cap_cmim w=119u l=119u
xc1b n1n n1p cap_cmim w=119u l=119u

* c2, 45 pf a side less the sampler's 1 pf: 5 pf grounded, 17.8 pf floating
* floating part about 8% below nominal for the cells' excess phase, which raises q, set so that the
* trimmed cutoffs of the extracted core over seeds at tt, ss_cold and ff_hot centre on 10 khz
xc2p outp vss cap_cmim w=57.7u l=57.7u
xc2n outn vss cap_cmim w=57.7u l=57.7u
xc2a outp outn cap_cmim w=77u l=77u
xc2b outn outp cap_cmim w=77u l=77u

* estimated wire and bottom-plate loads
xwn1p n1p vss cparasitic c=120f
xwn1n n1n vss cparasitic c=120f
xwop outp vss cparasitic c=150f
xwon outn vss cparasitic c=150f
xwb1p n1p vss cparasitic c=150f
xwb1n n1n vss cparasitic c=150f
xwb2p outp vss cparasitic c=80f
xwb2n outn vss cparasitic c=80f
xwvt vtune vss cparasitic c=100f
xwva vaux vss cparasitic c=60f
xwvc vcm vss cparasitic c=80f
xwf1 drive1 vss cparasitic c=30f
xwf2 drive2 vss cparasitic c=30f
.ends
