* Supply current after start-up
.include $ROOT/spice/ibastil.spice
.include $ROOT/benches/follower_rig.inc

.param freq=1e6 amp=0 ramp=1u ton=1
VEN ENS 0 pwl(0 0 {ramp} {vdd})
xdut VDD 0 INP OUT OUT IBIAS EN ibastil
.include $ROOT/benches/core_probes.inc

.option method=gear reltol=1e-4
.tran 10n 30u 0 50n

.control
set num_threads=1
save v(out) v(inp) i(vdd)
save @n.xprobe_ms1.nsg13_hv_nmos[ids] @n.xprobe_ms2.nsg13_hv_nmos[ids]
run
write supply.raw
.endc
.end
