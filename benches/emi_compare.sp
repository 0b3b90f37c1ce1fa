* EMI offset of Ibastil and of the conventional pair, 400 mV
.include $ROOT/spice/ibastil.spice
.include $ROOT/build/product/c_well.spice
.include $ROOT/spice/conv_amp.spice
.include $ROOT/benches/follower_rig.inc

.param freq=3e6 amp=0.4 ramp=1u ton=1.2u powered=1
VEN ENS 0 pwl(0 {powered * vdd} {ramp} {vdd})
xdut VDD 0 INP OUT OUT IBIAS EN ibastil
.include $ROOT/benches/core_probes.inc

* conventional amplifier in its own rig
VCDD CDD 0 pwl(0 {powered * vdd} {ramp} {vdd})
ICIB VB CIBIAS 10u
RCIB VB CIBIAS 10meg
CCIB CIBIAS 0 1p
RCEN ENS CEN 1k
VCSRC CSRC CM sin(0 {amp} {freq} {ton})
RCS CSRC CINP 50
CCL COUT 0 20p
RCL COUT MID 10k
xconv CDD 0 CINP COUT COUT CIBIAS CEN conv_amp

.option method=gear reltol=1e-4

.control
set num_threads=1

* Save lists are cleared by reset, so each run names its own

* 3 MHz, 4 + 2 x 3 periods after 1.2 us at the operating point
save v(out) v(inp) v(src) i(vdd) v(cout) v(cinp) v(csrc) i(vcdd)
save @n.xprobe_ms1.nsg13_hv_nmos[ids] @n.xprobe_ms2.nsg13_hv_nmos[ids]
tran 0.8333n 4.5333u 0 0.8333n
write emi_3mhz_compare.raw

* 100 MHz, 20 + 2 x 10 periods after 0.3 us
alterparam freq=100e6
alterparam ton=0.3u
reset
save v(out) v(inp) v(src) i(vdd) v(cout) v(cinp) v(csrc) i(vcdd)
save @n.xprobe_ms1.nsg13_hv_nmos[ids] @n.xprobe_ms2.nsg13_hv_nmos[ids]
tran 0.1n 0.7u 0 0.1n
write emi_100mhz_compare.raw

* 800 MHz, 320 + 2 x 40 periods after 0.1 us
alterparam freq=800e6
alterparam ton=0.1u
reset
save v(out) v(inp) v(src) i(vdd) v(cout) v(cinp) v(csrc) i(vcdd)
save @n.xprobe_ms1.nsg13_hv_nmos[ids] @n.xprobe_ms2.nsg13_hv_nmos[ids]
tran 31.25p 0.6u 0 31.25p
write emi_800mhz_compare.raw
.endc
.end
