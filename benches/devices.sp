device facts, sg13_hv nmos and pmos at the composite and mirror sizes

* composite nmos, source 1 v above substrate
in1 vdd dn 0.8u
vsn sn 0 1.0
xmn dn dn sn 0 sg13_hv_nmos w=2u l=4u

* composite pmos, source tied to its well
ip1 vdd sp 0.8u
xmp 0 0 sp sp sg13_hv_pmos w=6u l=4u

* mirror pmos at half the side current
ip2 dm 0 0.4u
vpm vdd sm 0
xmm dm dm sm sm sg13_hv_pmos w=4u l=2u

vdd vdd 0 {vdd}

.control
op
let vtn = @n.xmn.nsg13_hv_nmos[vth]
let vovn = @n.xmn.nsg13_hv_nmos[vgt]
let gmidn = @n.xmn.nsg13_hv_nmos[gm]/@n.xmn.nsg13_hv_nmos[ids]
let vtp = @n.xmp.nsg13_hv_pmos[vth]
let vovp = @n.xmp.nsg13_hv_pmos[vgt]
let gmidp = @n.xmp.nsg13_hv_pmos[gm]/abs(@n.xmp.nsg13_hv_pmos[ids])
let vsgp = v(sp)
let vgsn = v(dn)-1
let vtm = @n.xmm.nsg13_hv_pmos[vth]
let vovm = @n.xmm.nsg13_hv_pmos[vgt]
let vdsatm = @n.xmm.nsg13_hv_pmos[vdss]
let gmidm = @n.xmm.nsg13_hv_pmos[gm]/abs(@n.xmm.nsg13_hv_pmos[ids])
print vtn vovn gmidn vtp vovp gmidp vsgp vgsn vtm vovm vdsatm gmidm
.endc
.end
