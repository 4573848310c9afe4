.subckt felbiquad_bias vdd vss ibias vzero vcm vbp vbpc vbnc vbtail

* input diode, stacked cascode
* its own drain sets the cascode gate of the slaves below, so no bias loop needs a start-up
xnin nin nin vss vss sg13_hv_nmos w=4u l=4u
xnic ibias ibias nin vss sg13_hv_nmos w=4u l=1u

* vbp reference, 1 ua
xnp np nin vss vss sg13_hv_nmos w=4u l=4u
xnpc vbp ibias np vss sg13_hv_nmos w=4u l=1u
xpp vbp vbp vdd vdd sg13_hv_pmos w=4u l=4u

* vbpc, a long pmos diode sets the low-voltage cascode gate
xnq nq nin vss vss sg13_hv_nmos w=4u l=4u
xnqc vbpc ibias nq vss sg13_hv_nmos w=4u l=1u
xpq vbpc vbpc vdd vdd sg13_hv_pmos w=1u l=4.5u

* vbnc, a stack of the cross mirror's diode and cascode at the slave current
* the slave then sits at the diode's own vds, so both mirror paths of a cell match and its common-mode current cancels
xpn pn vbp vdd vdd sg13_hv_pmos w=2.16u l=4u
xpnc vbnc vbpc pn vdd sg13_hv_pmos w=2.16u l=1u
xnn vbnc vbnc nn vss sg13_hv_nmos w=4u l=1u
xnm nn nn vss vss sg13_hv_nmos w=4u l=24u

* vbtail, 0.5 ua diode for the cmfb tails, at their size
xpt pt vbp vdd vdd sg13_hv_pmos w=2u l=4u
xptc vbtail vbpc pt vdd sg13_hv_pmos w=2u l=1u
xnt vbtail vbtail vss vss sg13_hv_nmos w=8u l=16u

* replica composite, one main side at its bias current
xpr pr vbp vdd vdd sg13_hv_pmos w=4.32u l=4u
xprc vcm vbpc pr vdd sg13_hv_pmos w=4.32u l=1u
xrn vcm vcm rt vss sg13_hv_nmos w=6u l=8u
xrr rt rs vss rppd w=0.5u l=67u
xrp vss vzero rs rs sg13_hv_pmos w=18u l=8u
.ends
