* EMI offset, 400 mV at 3 MHz
.include $ROOT/spice/ibastil.spice
.include $ROOT/benches/follower_rig.inc

.param freq=3e6 amp=0.4 ramp=1u ton=4u
.param settle_periods=4 window_periods=3
.param tstop={ton + (settle_periods + 2 * window_periods) / freq}

VEN ENS 0 pwl(0 0 {ramp} {vdd})
xdut VDD 0 INP OUT OUT IBIAS EN ibastil

.option method=gear reltol=1e-4
.tran {1 / (400 * freq)} {tstop} 0 {1 / (400 * freq)}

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
.end
