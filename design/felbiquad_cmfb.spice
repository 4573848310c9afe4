.subckt felbiquad_cmfb vdd vss outp outn vcm vbtail vcmfb

* ng=2 on a device that is drawn as two common-centroid halves

* pair a, outp against vcm
* tails copy the 0.5 ua vbtail diode one to one. their mismatch reads the differential swing as
* common mode and sets the filter's second harmonic, hence 128 um2 each at the diode's w/l
xta ta vbtail vss vss sg13_hv_nmos w=8u l=16u ng=2
* l=20u sets about 0.25 v of overdrive, so the pairs stay out of full steering at the
* 0.25 v peak of each side and the loop keeps its gain over the cycle
xa1 sum outp ta vss sg13_hv_nmos w=2u l=20u ng=2
xa2 vdd vcm ta vss sg13_hv_nmos w=2u l=20u ng=2

* pair b, outn against vcm
xtb tb vbtail vss vss sg13_hv_nmos w=8u l=16u ng=2
xb1 sum outn tb vss sg13_hv_nmos w=2u l=20u ng=2
xb2 vdd vcm tb vss sg13_hv_nmos w=2u l=20u ng=2

* summing diode and 1:1 slave
xpd sum sum vdd vdd sg13_hv_pmos w=4u l=4u ng=2
xps vcmfb sum vdd vdd sg13_hv_pmos w=4u l=4u ng=2

* the same device as each of the four sinks it drives, so each sink copies the 0.5 ua here
xnd vcmfb vcmfb vss vss sg13_hv_nmos w=2u l=16u
.ends
