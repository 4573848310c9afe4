.subckt felbiquad vdd vss vddl inp inn outp outn vcm ibias trim0 trim1 trim2 trim3 trim4 trim5
+ trim_en in_sign out_sign
xcore vdd vss vddl inp inn outp outn vcm ibias trim0 trim1 trim2 trim3 trim4 trim5
+ trim_en in_sign out_sign n1p n1n n1p n1n outp outn felbiquad_core
.ends

* the core brings node 1 and each cmfb's sense inputs out as pins, so the cmfb testbench can open
* each common-mode loop at its amplifier's input
.subckt felbiquad_core vdd vss vddl inp inn outp outn vcm ibias trim0 trim1 trim2 trim3 trim4 trim5
+ trim_en in_sign out_sign n1p n1n sense1p sense1n sense2p sense2n

* bias and trim
xbias vdd vss ibias vzero vcm vbp vbpc vbnc vbtail vbtailc felbiquad_bias
xdac vdd vss vbp vbpc trim0 trim1 trim2 trim3 trim4 trim5 vtune vzero vaux felbiquad_dac

* integrator 1
xgm1 vdd vss inp inn n1p n1n vtune vaux vbp vbpc vbnc vcmfb1 felbiquad_gm
xgm2 vdd vss outn outp n1p n1n vtune vaux vbp vbpc vbnc vcmfb1 felbiquad_gm
xcm1 vdd vss sense1p sense1n vcm vcm vbtail vbtailc vbpc vbnc vcmfb1 felbiquad_cmfb

* integrator 2, gm4 damps; cmfb2 holds node 2 at the input's common mode, its reference pairs on the pins
xgm3 vdd vss n1p n1n outp outn vtune vaux vbp vbpc vbnc vcmfb2 felbiquad_gm
xgm4 vdd vss outn outp outp outn vtune vaux vbp vbpc vbnc vcmfb2 felbiquad_gm
xcm2 vdd vss sense2p sense2n inp inn vbtail vbtailc vbpc vbnc vcmfb2 felbiquad_cmfb

* slicers for the trim, input pair and node 2
xsin vdd vss vddl inp inn trim_en vbp vbtail in_sign felbiquad_slicer
xsout vdd vss vddl outp outn trim_en vbp vbtail out_sign felbiquad_slicer

* c1, 88 pf a side: 5 pf grounded, 41.3 pf floating
* floating halves are placed in anti-parallel so each side carries one bottom plate
xc1p n1p vss cap_cmim w=57.7u l=57.7u
xc1n n1n vss cap_cmim w=57.7u l=57.7u
xc1a n1p n1n cap_cmim w=117.3u l=117.3u
xc1b n1n n1p cap_cmim w=117.3u l=117.3u

* c2, 43 pf a side less the sampler's load: 5 pf grounded, 18.1 pf floating
* floating part set so that the -3 db point with the running sampler falls on the -90 degree point
* that the trim finds, at tt, ss_cold and ff_hot
xc2p outp vss cap_cmim w=57.7u l=57.7u
xc2n outn vss cap_cmim w=57.7u l=57.7u
xc2a outp outn cap_cmim w=77.6u l=77.6u
xc2b outn outp cap_cmim w=77.6u l=77.6u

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
* shared bias nets, run to every cell, both cmfbs, the dac and both slicers
xwbp vbp vss cparasitic c=200f
xwbpc vbpc vss cparasitic c=200f
xwbnc vbnc vss cparasitic c=150f
xwbt vbtail vss cparasitic c=150f
xwbtc vbtailc vss cparasitic c=60f
xwf1 vcmfb1 vss cparasitic c=30f
xwf2 vcmfb2 vss cparasitic c=30f
.ends
