* EMI trace, 400 mV at one frequency, with the stages' currents
.include $ROOT/spice/ibastil.spice
.include $ROOT/benches/follower_rig.inc

* Defaults for a run by hand at 10 MHz, set per run with --at as for emi_sweep.
* The run length is written without spaces, because signoff's check that a
* deck uses each --at parameter reads an expression only up to its first space.
.param freq=10e6 amp=0.4 ramp=1u ton=0.5u powered=1 points=200
.param settle_periods=14 window_periods=3
.param tstop={ton+(settle_periods+2*window_periods)/freq}

VEN ENS 0 pwl(0 {powered * vdd} {ramp} {vdd})

* amplifier with a 0 V probe on its OUT pin, which carries what the pin delivers
xdut VDD 0 INP OUT OUTPIN IBIAS EN ibastil
VOUT OUTPIN OUT 0
.include $ROOT/benches/core_probes.inc

* output stage and Cc alone at the amplifier's operating point
* Sizes must equal cells/stage2.sch. The product netlist is flat, so the
* currents of M6, M7 and Cc are read from these copies.
EP_OUT p_out 0 out 0 1
EP_CZ p_cz 0 xdut.xout_cz 0 1
xprobe_m7 p_out p_pb p_vdd p_vdd sg13_hv_pmos w=170u l=1u ng=17
xprobe_m6 p_out p_d2 0 0 sg13_hv_nmos w=64u l=1u ng=20
xprobe_cc p_d2 p_cc cap_cmim w=73e-6 l=73e-6
VPROBE_CC p_cc p_cz 0

.option method=gear reltol=1e-4
.tran {1 / (points * freq)} {tstop} 0 {1 / (points * freq)}

.control
set num_threads=1
save v(out) v(inp) v(src) i(vdd) i(vout) i(vprobe_cc)
save v(xdut.tail) v(xdut.g1) v(xdut.g2) v(xdut.d1) v(xdut.d2) v(xdut.xout_cz) v(xdut.pb)
save @n.xprobe_ms1.nsg13_hv_nmos[ids] @n.xprobe_ms2.nsg13_hv_nmos[ids]
save @n.xprobe_mp1.nsg13_hv_pmos[ids] @n.xprobe_mp2.nsg13_hv_pmos[ids] @n.xprobe_mt.nsg13_hv_pmos[ids]
save @n.xprobe_m4.nsg13_hv_nmos[ids] @n.xprobe_m6.nsg13_hv_nmos[ids] @n.xprobe_m7.nsg13_hv_pmos[ids]
save @n.xprobe_mp1.nsg13_hv_pmos[gm] @n.xprobe_mp2.nsg13_hv_pmos[gm]
run
write emi.raw
.endc
.end
