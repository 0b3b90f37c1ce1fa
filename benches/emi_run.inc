* EMI run of the follower

.param tstop={ton + (settle_periods + 2 * window_periods) / freq}

VEN ENS 0 pwl(0 {powered * vdd} {ramp} {vdd})
xdut VDD 0 INP OUT OUT IBIAS EN ibastil
.include $ROOT/benches/core_probes.inc

.option method=gear reltol=1e-4
.tran {1 / (points * freq)} {tstop} 0 {1 / (points * freq)}

.control
set num_threads=1
save v(out) v(inp) v(src) i(vdd)
save @n.xprobe_ms1.nsg13_hv_nmos[ids] @n.xprobe_ms2.nsg13_hv_nmos[ids]
save @n.xprobe_ms1.nsg13_hv_nmos[vds] @n.xprobe_ms1.nsg13_hv_nmos[vdss]
save @n.xprobe_ms2.nsg13_hv_nmos[vds] @n.xprobe_ms2.nsg13_hv_nmos[vdss]
save @n.xprobe_mp1.nsg13_hv_pmos[vds] @n.xprobe_mp1.nsg13_hv_pmos[vdss]
save @n.xprobe_mp2.nsg13_hv_pmos[vds] @n.xprobe_mp2.nsg13_hv_pmos[vdss]
run
write emi.raw
.endc
