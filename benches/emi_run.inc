* EMI run of the follower

.param tstop={ton + (settle_periods + 2 * window_periods) / freq}

VEN ENS 0 pwl(0 0 {ramp} {vdd})
xdut VDD 0 INP OUT OUT IBIAS EN ibastil

.option method=gear reltol=1e-4
.tran {1 / (points * freq)} {tstop} 0 {1 / (points * freq)}

.control
set num_threads=1
save v(out) v(inp) v(src) i(vdd)
save @n.xdut.xcore.xms1.nsg13_hv_nmos[ids] @n.xdut.xcore.xms2.nsg13_hv_nmos[ids]
save @n.xdut.xcore.xms1.nsg13_hv_nmos[vds] @n.xdut.xcore.xms1.nsg13_hv_nmos[vdss]
save @n.xdut.xcore.xms2.nsg13_hv_nmos[vds] @n.xdut.xcore.xms2.nsg13_hv_nmos[vdss]
save @n.xdut.xcore.xmp1.nsg13_hv_pmos[vds] @n.xdut.xcore.xmp1.nsg13_hv_pmos[vdss]
save @n.xdut.xcore.xmp2.nsg13_hv_pmos[vds] @n.xdut.xcore.xmp2.nsg13_hv_pmos[vdss]
run
write emi.raw
.endc
