* EMI offset, 400 mV at 800 MHz
.include $ROOT/spice/ibastil.spice
.include $ROOT/benches/follower_rig.inc

.param freq=800e6 amp=0.4 ramp=1u ton=4u
.param settle_periods=320 window_periods=40
.param tstop={ton + (settle_periods + 2 * window_periods) / freq}

VEN ENS 0 pwl(0 0 {ramp} {vdd})
xdut VDD 0 INP OUT OUT IBIAS EN ibastil

.option method=gear reltol=1e-4
.tran {1 / (40 * freq)} {tstop} 0 {1 / (40 * freq)}

.control
set num_threads=1
save v(out) v(inp) v(src) i(vdd)
save @n.xdut.xcore.xms1.nsg13_hv_nmos[ids] @n.xdut.xcore.xms2.nsg13_hv_nmos[ids]
run
write emi.raw
.endc
.end
