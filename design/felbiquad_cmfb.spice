.subckt felbiquad_cmfb vdd vss outp outn vcm vbtail vcmfb

* pair a, outp against vcm
* tails copy the 0.5 ua vbtail diode one to one
xta ta vbtail vss vss sg13_hv_nmos w=2u l=4u
* l=8u sets about 0.15 v of overdrive, which widens the linear range toward the
* 0.25 v swing of each side at some cost in loop gain
xa1 sum outp ta vss sg13_hv_nmos w=2u l=8u
xa2 vdd vcm ta vss sg13_hv_nmos w=2u l=8u

* pair b, outn against vcm
xtb tb vbtail vss vss sg13_hv_nmos w=2u l=4u
xb1 sum outn tb vss sg13_hv_nmos w=2u l=8u
xb2 vdd vcm tb vss sg13_hv_nmos w=2u l=8u

* summing diode and 1:1 slave
xpd sum sum vdd vdd sg13_hv_pmos w=4u l=4u
xps vcmfb sum vdd vdd sg13_hv_pmos w=4u l=4u

* ten 1u fingers against each w=1u l=8u sink, 0.5 ua here for 50 na there
* l=7.7u rather than 8u makes up the sinks' channel-length modulation at a 2 v
* drain, which otherwise leaves the common mode 6 to 7 mv low
xnd vcmfb vcmfb vss vss sg13_hv_nmos w=10u l=7.7u ng=10
.ends
