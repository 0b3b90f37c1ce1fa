* Start-up from a supply ramp
.include $ROOT/spice/ibastil.spice
.include $ROOT/benches/follower_rig.inc

* INP and the load return sit at the final mid-supply from the start, so the
* figure measures the amplifier and not a moving target.
.param freq=1e6 amp=0 ton=1 ramp={ramp_us * 1u}
VEN ENS 0 pwl(0 0 {ramp} {vdd})
xdut VDD 0 INP OUT OUT IBIAS EN ibastil
.include $ROOT/benches/core_probes.inc

.option method=gear reltol=1e-4
* Hold the step under a 20000th of the ramp. At 2000 the slow cold crossings
* stopped with a timestep too small at the EN node.
.tran 10n {ramp + 60u} 0 {max(20n, ramp / 20000)}

.control
set num_threads=1
save v(out) v(inp) i(vdd)
save @n.xprobe_ms1.nsg13_hv_nmos[ids] @n.xprobe_ms2.nsg13_hv_nmos[ids]
run
write startup.raw
.endc
.end
