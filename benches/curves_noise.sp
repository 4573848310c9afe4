input-referred noise density from 1 hz to 10 khz, trimmed code
.include $ROOT/design/felbiquad.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/code.inc
xdut vdd 0 vddl inp inn outp outn vcm ibias trim0 trim1 trim2 trim3 trim4 trim5 trim_en in_sign out_sign felbiquad
.include $ROOT/benches/trim_search.inc
.control
noise v(outp,outn) vsig dec 20 1 10k
let vin_uvrms = inoise_total*1e6
print vin_uvrms

* the densities are in the plot before the totals
setplot previous
set wr_vecnames
set wr_singlescale
wrdata noise.txt inoise_spectrum
.endc
.end
