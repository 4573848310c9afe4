* 1 khz record; the post script reads the period after 0.2 ms, 9 time constants of the poles
.control
save v(outp) v(outn) v(inp) v(inn) v(xdut.n1p) v(xdut.n1n)
tran 0.5u 1.2m 0.15m 1u
let outd = v(outp)-v(outn)
let ind = v(inp)-v(inn)
let cm1 = (v(xdut.n1p)+v(xdut.n1n))/2
let cm2 = (v(outp)+v(outn))/2
linearize outd ind cm1 cm2
set wr_vecnames
set wr_singlescale
wrdata record.txt outd ind cm1 cm2
.endc
