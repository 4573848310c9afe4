* transistor cutoff at the held code, sampler tracking
.control
ac dec 200 1k 100k
let gain = db((v(outp)-v(outn))/v(d))
let drop = gain - (gain[0] - 3.0103)
meas ac cutoff_hz when drop=0 fall=1

* node capacitance per side, from a current into each node at 2 mhz, where the cells' currents are
* under 1% of the capacitors' and the sampler's switch still passes its 1 pf
alter @vsig[acmag] = 0
alter @iq1p[acmag] = 1
alter @iq1n[acmag] = 1
alter @iq1n[acphase] = 180
ac lin 1 2e6 2e6
let c1_diff = imag(2/(v(xdut.n1p) - v(xdut.n1n)))/(2*pi*2e6)
print c1_diff
alter @iq1n[acphase] = 0
ac lin 1 2e6 2e6
let c1_cm = imag(2/(v(xdut.n1p) + v(xdut.n1n)))/(2*pi*2e6)
print c1_cm

alter @iq1p[acmag] = 0
alter @iq1n[acmag] = 0
alter @iq2p[acmag] = 1
alter @iq2n[acmag] = 1
alter @iq2n[acphase] = 180
ac lin 1 2e6 2e6
let c2_diff = imag(2/(v(outp) - v(outn)))/(2*pi*2e6)
print c2_diff
alter @iq2n[acphase] = 0
ac lin 1 2e6 2e6
let c2_cm = imag(2/(v(outp) + v(outn)))/(2*pi*2e6)
print c2_cm
alter @iq2p[acmag] = 0
alter @iq2n[acmag] = 0
.endc
