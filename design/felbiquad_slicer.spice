.subckt felbiquad_slicer vdd vss vddl inp inn en vbp vbtail out

* enable shifter
* the 1.2 v enable pulls against a 50 na load, so no latch and one dc solution
xsn enb en vss vss sg13_hv_nmos w=1u l=1u ; wins over xsl at vddl 1.08 v, slow and cold
xsl enb vbp vdd vdd sg13_hv_pmos w=1u l=20u ; 1/20 of the vbp reference
xsin enh enb vss vss sg13_hv_nmos w=1u l=1u ; plain inverter
xsip enh enb vdd vdd sg13_hv_pmos w=1u l=1u ; plain inverter

* preamplifier, 0.5 ua tail, linear with no positive feedback
xt1 t1 vbtail e1 vss sg13_hv_nmos w=8u l=16u ; bias diode's own size, 0.5 ua
xe1 e1 enh vss vss sg13_hv_nmos w=1u l=0.45u ; switch, small drop
xi1p da inp t1 vss sg13_hv_nmos w=12u l=2u ; weak inversion, area for offset within the 50 ff input
xi1n db inn t1 vss sg13_hv_nmos w=12u l=2u ; as xi1p
xc1p a1 cg da vss sg13_hv_nmos w=8u l=1u ; cascode, keeps the gain off the input gate-drain capacitance
xc1n b1 cg db vss sg13_hv_nmos w=8u l=1u ; as xc1p
xl1a a1 a1 vdd vdd sg13_hv_pmos w=1u l=16u ; long, about 7 times less gm than the input, so its offset counts little
xl1b b1 b1 vdd vdd sg13_hv_pmos w=1u l=16u ; as xl1a

* cascode bias, one diode above the tail node
* xcd runs at many times the cascodes' current density, which leaves about 0.3 v across the input pair
* while disabled xcx opens and xcs lifts cg to vdd, so the input drains follow a1 and t1 sits a little above its working level
xcs cg vbp vdd vdd sg13_hv_pmos w=1u l=20u ; 50 na, as xsl
xcd cg cg cd vss sg13_hv_nmos w=0.5u l=40u ; narrow and long for a large vgs at 50 na
xcx cd enh t1 vss sg13_hv_nmos w=1u l=0.45u ; switch, small drop

* second stage, 0.25 ua tail
xt2 t2 vbtail e2 vss sg13_hv_nmos w=4u l=16u ; half of xt1
xe2 e2 enh vss vss sg13_hv_nmos w=1u l=0.45u ; as xe1
xi2p b2 a1 t2 vss sg13_hv_nmos w=4u l=2u ; area for offset, divided by the preamplifier's gain
xi2n a2 b1 t2 vss sg13_hv_nmos w=4u l=2u ; as xi2p
xl2a a2 a2 vdd vdd sg13_hv_pmos w=1u l=16u ; as xl1a
xl2b b2 b2 vdd vdd sg13_hv_pmos w=1u l=16u ; as xl1a

* hysteresis latch, 0.25 ua tail
* the cross-coupled loads are 8 times the diodes, so the latch flips fast once its fold is reached
* its hysteresis, divided by the gain of the two stages in front, is about 3 mv at the input
xt3 t3 vbtail e3 vss sg13_hv_nmos w=4u l=16u ; as xt2
xe3 e3 enh vss vss sg13_hv_nmos w=1u l=0.45u ; as xe1
xi3p b3 a2 t3 vss sg13_hv_nmos w=1u l=0.5u ; small, light load on a2
xi3n a3 b2 t3 vss sg13_hv_nmos w=1u l=0.5u ; as xi3p
xl3a a3 a3 vdd vdd sg13_hv_pmos w=0.5u l=2u ; small diode, fast regeneration
xl3b b3 b3 vdd vdd sg13_hv_pmos w=0.5u l=2u ; as xl3a
xx3a a3 b3 vdd vdd sg13_hv_pmos w=4u l=2u ; hysteresis ratio, 8
xx3b b3 a3 vdd vdd sg13_hv_pmos w=4u l=2u ; as xx3a

* differential to single ended, c high when inp is above inn
xm3a m3 b3 vdd vdd sg13_hv_pmos w=1.5u l=2u ; 3 times the latch diode, fast edge at c
xm3b c a3 vdd vdd sg13_hv_pmos w=1.5u l=2u ; as xm3a
xn3d m3 m3 vss vss sg13_hv_nmos w=1u l=2u ; long, sinks below the pmos copy
xn3s c m3 vss vss sg13_hv_nmos w=1u l=2u ; as xn3d

* c held low while disabled, so out is low
xcl c enb vss vss sg13_hv_nmos w=0.5u l=0.45u ; off while enabled

* inverter on vdd
xdn d c vss vss sg13_hv_nmos w=0.5u l=1u ; limits crowbar while c slews
xdp d c vdd vdd sg13_hv_pmos w=0.5u l=1u ; as xdn

* output inverter on vddl
xon out d vss vss sg13_hv_nmos w=1u l=0.45u ; thick gate takes d at vdd
xop out d vddl vddl sg13_hv_pmos w=2u l=0.45u ; thick gate, off with d above vddl

* estimated wire loads
xwa1 a1 vss cparasitic c=2f
xwb1 b1 vss cparasitic c=2f
xwa2 a2 vss cparasitic c=2f
xwb2 b2 vss cparasitic c=2f
xwa3 a3 vss cparasitic c=2f
xwb3 b3 vss cparasitic c=2f
xwc c vss cparasitic c=2f
xwd d vss cparasitic c=2f
.ends
