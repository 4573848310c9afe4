.subckt felbiquad_cmfb vdd vss outp outn vcm vbtail vcmfb

* pair a, outp against vcm
* tails copy the 0.5 ua vbtail diode one to one
xta ta vbtail vss vss sg13_hv_nmos w=2u l=4u
* l=20u sets about 0.25 v of overdrive, so the pairs stay out of full steering at the
* 0.25 v peak of each side and the loop keeps its gain over the cycle
xa1 sum outp ta vss sg13_hv_nmos w=2u l=20u
xa2 vdd vcm ta vss sg13_hv_nmos w=2u l=20u

* pair b, outn against vcm
xtb tb vbtail vss vss sg13_hv_nmos w=2u l=4u
xb1 sum outn tb vss sg13_hv_nmos w=2u l=20u
xb2 vdd vcm tb vss sg13_hv_nmos w=2u l=20u

* summing diode and 1:1 slave
xpd sum sum vdd vdd sg13_hv_pmos w=4u l=4u
xps vcmfb sum vdd vdd sg13_hv_pmos w=4u l=4u

* the same device as each of the four sinks it drives, so each sink copies the 0.5 ua here
xnd vcmfb vcmfb vss vss sg13_hv_nmos w=2u l=16u
.ends
