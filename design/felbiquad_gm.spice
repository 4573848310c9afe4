.subckt felbiquad_gm vdd vss inp inn outp outn vtune vaux vbp vbpc vbnc vcmfb

* main composite pairs
* ng=2 on a device that is drawn as two common-centroid halves, so the model sees each half's width
* the rppd in each pair is the source resistance of A Tunable Transconductor With High Linearity,
* section 2, eqs. 3 and 4, placed as a real part. without it these long hv devices stay expansive
* at every overdrive the supply allows, so the auxiliary pair (eqs. 6 and 7) could not cancel them.
xmainnp dp inp tp vss sg13_hv_nmos w=6u l=8u ng=2 ; vgt near 0.19 v at 1.08 ua, area for flicker
xdegp tp sp vss rppd w=0.5u l=67u ; 35 kohm, makes the pair compressive
xmainpp vss vtune sp sp sg13_hv_pmos w=18u l=8u ng=2 ; vgt near 0.14 v, own well at the inner node
xmainnn dn inn tn vss sg13_hv_nmos w=6u l=8u ng=2 ; as xmainnp
xdegn tn sn vss rppd w=0.5u l=67u ; as xdegp
xmainpn vss vtune sn sn sg13_hv_pmos w=18u l=8u ng=2 ; as xmainpp

* auxiliary composite pairs
xauxnp dp inp sap vss sg13_hv_nmos w=1u l=8u ng=2 ; width from the cubic fit, 2.5% of the main current
xauxpp vss vaux sap sap sg13_hv_pmos w=3u l=8u ng=2 ; vaux about 0.5 v above vtune at the trimmed code
xauxnn dn inn san vss sg13_hv_nmos w=1u l=8u ng=2 ; as xauxnp
xauxpn vss vaux san san sg13_hv_pmos w=3u l=8u ng=2 ; as xauxpp

* pmos diodes
xdiodep dp dp vdd vdd sg13_hv_pmos w=32u l=8u ng=8 ; two slave units, moderate inversion
xdioden dn dn vdd vdd sg13_hv_pmos w=32u l=8u ng=8 ; as xdiodep

* pmos slaves
xslave1p s1p dp vdd vdd sg13_hv_pmos w=16u l=8u ng=4 ; half the side current, vdsat near 0.15 v
xscas1p outp vbpc s1p vdd sg13_hv_pmos w=4u l=1u ; low vdsat for the 3.0 v headroom
xslave2p s2p dp vdd vdd sg13_hv_pmos w=16u l=8u ng=4 ; as xslave1p
xscas2p gnp vbpc s2p vdd sg13_hv_pmos w=4u l=1u ; as xscas1p
xslave1n s1n dn vdd vdd sg13_hv_pmos w=16u l=8u ng=4 ; as xslave1p
xscas1n outn vbpc s1n vdd sg13_hv_pmos w=4u l=1u ; as xscas1p
xslave2n s2n dn vdd vdd sg13_hv_pmos w=16u l=8u ng=4 ; as xslave1p
xscas2n gnn vbpc s2n vdd sg13_hv_pmos w=4u l=1u ; as xscas1p

* nmos cross mirrors
xndiodep gnp gnp vss vss sg13_hv_nmos w=4u l=24u ng=2 ; long channel for flicker, room below the outputs
xnslavep knp gnp vss vss sg13_hv_nmos w=4u l=24u ng=2 ; matches xndiodep
xnscasp outn vbnc knp vss sg13_hv_nmos w=4u l=1u ; low vdsat
xndioden gnn gnn vss vss sg13_hv_nmos w=4u l=24u ng=2 ; as xndiodep
xnslaven knn gnn vss vss sg13_hv_nmos w=4u l=24u ng=2 ; as xnslavep
xnscasn outp vbnc knn vss sg13_hv_nmos w=4u l=1u ; as xnscasp

* common-mode trim at each output
* the source is a unit of the vbp diode and the sink a unit of the cmfb's sink reference, each with
* its diode's cascode, so the two balance exactly where the cmfb's pair halves do
xfixp fp vbp vdd vdd sg13_hv_pmos w=8.7u l=16u ; 0.5 ua, long for flicker
xfcasp outp vbpc fp vdd sg13_hv_pmos w=4u l=1u ; holds xfixp's drain where the vbp diode has it
xtrimp kp vcmfb vss vss sg13_hv_nmos w=2u l=16u ; the cmfb's sink unit
xtcasp outp vbnc kp vss sg13_hv_nmos w=4u l=1u ; as xfcasp, for the sink
xfixn fn vbp vdd vdd sg13_hv_pmos w=8.7u l=16u ; as xfixp
xfcasn outn vbpc fn vdd sg13_hv_pmos w=4u l=1u ; as xfcasp
xtrimn kn vcmfb vss vss sg13_hv_nmos w=2u l=16u ; as xtrimp
xtcasn outn vbnc kn vss sg13_hv_nmos w=4u l=1u ; as xtcasp
.ends
