* EMI offset, 400 mV at 100 MHz
.include $ROOT/spice/ibastil.spice
.include $ROOT/benches/follower_rig.inc

.param freq=100e6 amp=0.4 ramp=1u ton=4u
.param settle_periods=20 window_periods=10
.param tstop={ton + (settle_periods + 2 * window_periods) / freq}

VEN ENS 0 pwl(0 0 {ramp} {vdd})
xdut VDD 0 INP OUT OUT IBIAS EN ibastil

.option method=gear reltol=1e-4
.tran {1 / (100 * freq)} {tstop} 0 {1 / (100 * freq)}

.control
set num_threads=1
save v(out) v(inp) v(src) i(vdd)
save @n.xdut.xcore.xms1.nsg13_hv_nmos[ids] @n.xdut.xcore.xms2.nsg13_hv_nmos[ids]
run
write emi.raw
.endc
.end
