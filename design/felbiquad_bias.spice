.subckt felbiquad_bias vdd vss ibias vzero vcm vbp vbpc vbnc vbtail vbtailc

* input diode, stacked cascode
* its own drain sets the cascode gate of the slaves below, so no bias loop needs a start-up
xnin nin nin vss vss sg13_hv_nmos w=4u l=4u
xnic ibias ibias nin vss sg13_hv_nmos w=4u l=1u

* vbp reference, 1 ua
* the diode is two units of the cells' fixed sources with their cascode, so each fixed source
* carries exactly half of it
xnp np nin vss vss sg13_hv_nmos w=4u l=4u
xnpc vbp ibias np vss sg13_hv_nmos w=4u l=1u
xpp pp vbp vdd vdd sg13_hv_pmos w=17.4u l=16u ng=2
xppc vbp vbpc pp vdd sg13_hv_pmos w=8u l=1u ng=2

* vbpc, a long pmos diode sets the low-voltage cascode gate
xnq nq nin vss vss sg13_hv_nmos w=4u l=4u
xnqc vbpc ibias nq vss sg13_hv_nmos w=4u l=1u
xpq vbpc vbpc vdd vdd sg13_hv_pmos w=1u l=4.5u

* vbnc, a stack of the cross mirror's diode and cascode at the slave current
* the slave then sits at the diode's own vds, so both mirror paths of a cell match and its common-mode current cancels
xpn pn vbp vdd vdd sg13_hv_pmos w=2.21u l=4u ; 0.54 ua from the vbp diode
xpnc vbnc vbpc pn vdd sg13_hv_pmos w=2.21u l=1u
xnn vbnc vbnc nn vss sg13_hv_nmos w=4u l=1u
xnm nn nn vss vss sg13_hv_nmos w=4u l=24u

* vbtail and its cascode gate: one fixed-source unit of vbp into a stack of the cmfb's tail and tail cascode,
* so the sinks' current at balance is a fixed source's
xpt pt vbp vdd vdd sg13_hv_pmos w=8.7u l=16u
xptc vbtailc vbpc pt vdd sg13_hv_pmos w=4u l=1u
xntc vbtailc vbtailc vbtail vss sg13_hv_nmos w=8u l=1u ng=2
xnt vbtail vbtail vss vss sg13_hv_nmos w=8u l=16u ng=2

* replica composite, one main side at its bias current
xpr pr vbp vdd vdd sg13_hv_pmos w=4.52u l=4u ; 1.08 ua from the vbp diode
xprc vcm vbpc pr vdd sg13_hv_pmos w=4.52u l=1u
xrn vcm vcm rt vss sg13_hv_nmos w=6u l=8u
xrr rt rs vss rppd w=0.5u l=67u
xrp vss vzero rs rs sg13_hv_pmos w=18u l=8u
.ends
