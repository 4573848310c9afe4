least saturation margin of every composite pair, slave and cascode over a 1.0 vpp cycle, trimmed code
.include $ROOT/design/felbiquad.spice
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/code.inc
xdut vdd 0 inp inn outp outn vcm ibias trim0 trim1 trim2 trim3 trim4 trim5 felbiquad
.include $ROOT/benches/trim_search.inc
.control
set cells = ( xgm1 xgm2 xgm3 xgm4 )
set nmos = ( xmainnp xmainnn xauxnp xauxnn xnslavep xnscasp xnslaven xnscasn )
set pmos = ( xmainpp xmainpn xauxpp xauxpn xslave1p xscas1p xslave2p xscas2p xslave1n xscas1n xslave2n xscas2n )
set dot = "."
set nvds = ".nsg13_hv_nmos[vds]"
set nvdss = ".nsg13_hv_nmos[vdss]"
set pvds = ".nsg13_hv_pmos[vds]"
set pvdss = ".nsg13_hv_pmos[vdss]"
foreach cell $cells
  foreach dev $nmos
    set inst = "@n.xdut.xcore.$cell$dot$dev"
    save $inst$nvds $inst$nvdss
  end
  foreach dev $pmos
    set inst = "@n.xdut.xcore.$cell$dot$dev"
    save $inst$pvds $inst$pvdss
  end
end
tran 1u 3m 2m 2u

* psp gives vds and vdss as magnitudes for both polarities
foreach cell $cells
  set worst = 10
  set which = none
  foreach dev $nmos
    set inst = "@n.xdut.xcore.$cell$dot$dev"
    let margin = vecmin($inst$nvds - $inst$nvdss)
    if margin < $worst
      set worst = "$&margin"
      set which = $dev
    end
  end
  foreach dev $pmos
    set inst = "@n.xdut.xcore.$cell$dot$dev"
    let margin = vecmin($inst$pvds - $inst$pvdss)
    if margin < $worst
      set worst = "$&margin"
      set which = $dev
    end
  end
  let sat_margin_mv = 1000*$worst
  echo least margin in $cell at $which
  print sat_margin_mv
end
.endc
.end
