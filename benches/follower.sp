* Follower tracking after power-up and enable
.include $ROOT/spice/ibastil.spice
.include $ROOT/benches/follower_rig.inc

* Enable after the supply ramp, then off and on again at a settled supply
* to show that the bias restarts from EN alone.
.param freq=10e3 amp=0.25 ramp=1u ton=60u
VEN ENS 0 pwl(0 0 2u 0 2.01u {vdd} 30u {vdd} 30.01u 0 40u 0 40.01u {vdd})
xdut VDD 0 INP OUT OUT IBIAS EN ibastil
.include $ROOT/benches/core_probes.inc

.option method=gear reltol=1e-4
.tran 10n {ton + 1.25 / freq} 0 20n

.control
set num_threads=1
save v(out) v(inp) v(en) i(vdd)
save @n.xprobe_ms1.nsg13_hv_nmos[ids] @n.xprobe_ms2.nsg13_hv_nmos[ids]
run
write follower.raw
.endc
.end
