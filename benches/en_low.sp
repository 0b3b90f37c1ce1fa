* Supply current and output leakage with EN low, and the time to enable
.include $ROOT/spice/ibastil.spice
.include $ROOT/benches/follower_rig.inc

* Start enabled on the supply ramp, as the startup bench does, because a run held
* at EN low from time zero fails its operating point. EN falls at 10 us and rises
* again at 510 us, both with 10 ns edges. The disabled currents are read over the
* last 100 us before the rise, because G1 and G2 go on charging through the
* followers in weak inversion, a current that decays only as 1/t.
.param freq=1e6 amp=0 ton=1 ramp=1u
VEN ENS 0 pwl(0 0 {ramp} {vdd} 10u {vdd} 10.01u 0 510u 0 510.01u {vdd})
xdut VDD 0 INP OUT OUT IBIAS EN ibastil
.include $ROOT/benches/core_probes.inc

.option method=gear reltol=1e-4
.tran 20n 530u 0 20n

.control
set num_threads=1
save v(out) v(inp) v(ens) i(vdd) i(vmid)
save @n.xprobe_ms1.nsg13_hv_nmos[ids] @n.xprobe_ms2.nsg13_hv_nmos[ids]
run
write en_low.raw
.endc
.end
