thd testbench on a passive rc of kit parts
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/code.inc
xdut vdd 0 vddl inp inn outp outn vcm ibias trim0 trim1 trim2 trim3 trim4 trim5 trim_en in_sign out_sign passive_rc
.include $ROOT/benches/trim_search.inc
.include $ROOT/benches/thd_record.inc

* two rppd and cap_cmim poles a side, the first at the node the filter calls n1, which the
* filter too brings to its top level
.subckt passive_rc vdd vss vddl inp inn outp outn vcm ibias trim0 trim1 trim2 trim3 trim4 trim5 trim_en in_sign out_sign
xcore vss inp inn outp outn n1p n1n rc_core
xr1 vdd vcm vss rppd w=0.5u l=250u
xr2 vcm vss vss rppd w=0.5u l=385u
xrb ibias vss vss rppd w=0.5u l=960u
.ends

.subckt rc_core vss inp inn outp outn n1p n1n
xr1p inp n1p vss rppd w=0.5u l=961u
xr1n inn n1n vss rppd w=0.5u l=961u
xc1p n1p vss cap_cmim w=81.6u l=81.6u
xc1n n1n vss cap_cmim w=81.6u l=81.6u
xr2p n1p outp vss rppd w=0.5u l=961u
xr2n n1n outn vss rppd w=0.5u l=961u
xc2p outp vss cap_cmim w=81.6u l=81.6u
xc2n outn vss cap_cmim w=81.6u l=81.6u
.ends
.end
