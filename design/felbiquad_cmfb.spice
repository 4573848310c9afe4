.subckt felbiquad_cmfb vdd vss outp outn refp refn vbtail vbtailc vbpc vbnc vcmfb

* ng=2 on a device that is drawn as two common-centroid halves

* pair a, outp against refp
* tails copy the 0.5 ua vbtail diode one to one. their mismatch reads the differential swing as
* common mode and sets the filter's second harmonic, hence 128 um2 each at the diode's w/l
xta tad vbtail vss vss sg13_hv_nmos w=8u l=16u ng=2
xtac ta vbtailc tad vss sg13_hv_nmos w=8u l=1u ng=2 ; holds the tail's drain at the diode's
* l=20u sets about 0.25 v of overdrive, so the pairs stay out of full steering at the
* 0.25 v peak of each side and the loop keeps its gain over the cycle
xa1 sum outp ta vss sg13_hv_nmos w=2u l=20u ng=2
xa2 dummy refp ta vss sg13_hv_nmos w=2u l=20u ng=2

* pair b, outn against refn
xtb tbd vbtail vss vss sg13_hv_nmos w=8u l=16u ng=2
xtbc tb vbtailc tbd vss sg13_hv_nmos w=8u l=1u ng=2 ; as xtac
xb1 sum outn tb vss sg13_hv_nmos w=2u l=20u ng=2
xb2 dummy refn tb vss sg13_hv_nmos w=2u l=20u ng=2

* both halves of each pair drain into the same pmos unit, so they sit at one drain voltage.
* the sinks copy the sense halves through the fixed sources' unit and the sink unit, each copy's
* drain held where its diode's is by a cascode
xpd sd sum vdd vdd sg13_hv_pmos w=8.7u l=16u ; the cells' fixed-source unit
xpdc sum vbpc sd vdd sg13_hv_pmos w=4u l=1u ; low-voltage cascode, as in the cells
xps ss sum vdd vdd sg13_hv_pmos w=8.7u l=16u ; as xpd
xpsc vcmfb vbpc ss vdd sg13_hv_pmos w=4u l=1u ; as xpdc
xpx dummy dummy vdd vdd sg13_hv_pmos w=8.7u l=16u ; reference halves' load

* sink reference, the same unit and cascode as each of the four sinks it drives
xnd nd vcmfb vss vss sg13_hv_nmos w=2u l=16u
xndc vcmfb vbnc nd vss sg13_hv_nmos w=4u l=1u
.ends
