* Follower balance
.include $ROOT/spice/ibastil.spice
.include $ROOT/benches/op_rig.inc
.include $ROOT/benches/core_probes.inc
.param acin=1

xdut VDD 0 INP OUT OUT IBIAS EN ibastil

* Copy of the core with every port but INP held at the operating point, so
* that TAIL is quiet, for the balance with TAIL held, wiring included once the
* core is extracted
EC_INP c_inp_dc 0 inp 0 1
VC_AC c_inp c_inp_dc dc 0 ac 0
EC_INN c_inn 0 out 0 1
EC_NS c_ns 0 xdut.ns 0 1
EC_TAIL c_tail 0 xdut.tail 0 1
EC_D1 c_d1 0 xdut.d1 0 1
EC_D2 c_d2 0 xdut.d2 0 1
xcopy VDD 0 c_inp c_inn c_ns c_tail c_d1 c_d2 c_g1 c_g2 emi_core

.control
set num_threads=1
op
.include $ROOT/benches/alive.inc
if alive = 0
  echo "no figure: the amplifier is not alive at its operating point"
  quit 1
end

* Follower transfer from INP to G2 in the follower drive
ac dec 40 1e6 1e9
let follower = mag(v(xdut.g2) / v(inp))
meas ac h_low find follower at=1e6
meas ac h_high find follower at=800e6
let flatness = h_high / h_low

* Residual of gm CT = gmb CB where the follower works: gmb / gm is
* 1 / h_low - 1 and CT / CB in all is 1 / h_high - 1, with TAIL, G1 and the
* loop moving as they do in the follower
let residual_pct = 100 * ((1 / h_high - 1) / (1 / h_low - 1) - 1)
print flatness residual_pct

* Transfer of the copy, driven alone
alter @vcm[acmag] = 0
alter @vc_ac[acmag] = 1
ac dec 40 1e5 1e9
let copy = mag(v(c_g2) / v(c_inp))
meas ac h_dc find copy at=1e5
meas ac h_rf find copy at=1e9

* Same residual with TAIL held, from the two ends of the copy's transfer
let held_residual_pct = 100 * ((1 / h_rf - 1) / (1 / h_dc - 1) - 1)

* Same residual from the devices' operating-point values, without wiring
let c_across = @c.xprobe_cb2.c1[capacitance] + @n.xprobe_mf2.nsg13_hv_nmos[cgsol]
* CG2 is the part of CT in all that goes to VSS
let c_gate = @c.xprobe_ct2.c1[capacitance] + @c.xprobe_cg2.c1[capacitance]
let c_gate = c_gate + @n.xprobe_mp2.nsg13_hv_pmos[cgg]
let c_gate = c_gate + @n.xprobe_ms2.nsg13_hv_nmos[cjd] + @n.xprobe_ms2.nsg13_hv_nmos[cgdol]
let c_gate = c_gate + @n.xprobe_mf2.nsg13_hv_nmos[cjs]
let gm = @n.xprobe_mf2.nsg13_hv_nmos[gm]
let gmb = @n.xprobe_mf2.nsg13_hv_nmos[gmb]
let device_residual_pct = 100 * (gm * c_gate / (gmb * c_across) - 1)
print held_residual_pct device_residual_pct h_dc h_rf
.endc
.end
