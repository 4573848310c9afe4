* testbench fixture: supplies, bias current, trim pins, tester drive, the macro and its adc load
.param code=32 samp=1 averaged=0 amp=1.0 fin=1k acin=1 vstart={vdd} istart=1u tramp=10u cmofs=0 ten=0

* supplies and bench current
vdd vdd 0 dc {vstart} pwl(0 {vstart} {tramp} {vdd})
ib 0 ibias dc {istart} pwl(0 {istart} {tramp} 1u)
vddl vddl 0 {vddl}
rib ibias 0 100meg
cib ibias 0 1p

* starting guesses only: from all nodes at zero the 1 ua into the ibias pin can stall the operating point
.nodeset v(ibias)=1.6 v(vcm)=2.0 v(outp)=2.0 v(outn)=2.0

* trim pins through 1 kohm, driven by the code sources or the trim engine
rt0 t0 trim0 1k
rt1 t1 trim1 1k
rt2 t2 trim2 1k
rt3 t3 trim3 1k
rt4 t4 trim4 1k
rt5 t5 trim5 1k

* trim enable and the two sign outputs, each into a synchronizer's gate
* trim_en rises at 5 us, so every operating point is taken with the slicers off: on, at a balanced input,
* the slicer's positive feedback leaves the solver no single solution
vten ten 0 pwl(0 0 5u 0 5.02u {vddl*ten})
rten ten trim_en 1k
csin in_sign 0 5f
csout out_sign 0 5f

* tester drive: a buffered copy of vcm, offset by cmofs, plus the differential tone, 10 kohm a side
ecm vcms 0 vcm 0 1
vcmofs vcmi vcms {cmofs}
vsig d 0 dc 0 ac {acin} sin(0 {amp/2} {fin})
esp sp vcmi d 0 0.5
esn sn vcmi d 0 -0.5
rsp sp inp 10k
rsn sn inn 10k


* adc sampler: tracks half of each 40 ks/s period into 1 pf, reset to vcm while holding
vtrk trk 0 pulse({vdd*samp} 0 12.5u 20n 20n 12.46u 25u)
vtrkb trkb 0 pulse({vdd*(1-samp)} {vdd} 12.5u 20n 20n 12.46u 25u)
vhld hld 0 pulse({vdd*(1-samp)} {vdd} 12.56u 20n 20n 12.34u 25u)
vhldb hldb 0 pulse({vdd*samp} 0 12.56u 20n 20n 12.34u 25u)
xadcp vdd outp trk trkb hld hldb vcms adc_side
xadcn vdd outn trk trkb hld hldb vcms adc_side

* the running sampler averaged for .ac, with the switch held in reset: its charge of 1 pf at 40 ks/s
* is 25 mohm to vcm, and it tracks half of each period
raep outp vcms {averaged ? 25meg : 1e15}
raen outn vcms {averaged ? 25meg : 1e15}
caep outp 0 {averaged ? 0.5p : 1e-21}
caen outn 0 {averaged ? 0.5p : 1e-21}

.subckt adc_side vdd in trk trkb hld hldb ref
xtn in trk s 0 sg13_hv_nmos w=2u l=0.45u
xtp in trkb s vdd sg13_hv_pmos w=2u l=0.45u
xcs s 0 cap_cmim w=25.8u l=25.8u
xrn s hld ref 0 sg13_hv_nmos w=1u l=0.45u
xrp s hldb ref vdd sg13_hv_pmos w=1u l=0.45u
.ends
