* Follower balance
.include $ROOT/spice/ibastil.spice
.include $ROOT/benches/op_rig.inc
.include $ROOT/benches/core_probes.inc
.param acin=1

xdut VDD 0 INP OUT OUT IBIAS EN ibastil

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

* Extrinsic capacitance across MF2 (CB2 and the overlap)
let c_across = @c.xprobe_cb2.c1[capacitance] + @n.xprobe_mf2.nsg13_hv_nmos[cgsol]

* Extrinsic capacitance at G2 (CT2, pair gate, sink drain, follower source junction)
let c_gate = @c.xprobe_ct2.c1[capacitance] + @n.xprobe_mp2.nsg13_hv_pmos[cgg]
let c_gate = c_gate + @n.xprobe_ms2.nsg13_hv_nmos[cjd] + @n.xprobe_ms2.nsg13_hv_nmos[cgdol]
let c_gate = c_gate + @n.xprobe_mf2.nsg13_hv_nmos[cjs]

* Residual of gm CT = gmb CB
let gm = @n.xprobe_mf2.nsg13_hv_nmos[gm]
let gmb = @n.xprobe_mf2.nsg13_hv_nmos[gmb]
let residual_pct = 100 * (gm * c_gate / (gmb * c_across) - 1)
let ct_pf = c_gate * 1e12
let cb_pf = c_across * 1e12
print flatness residual_pct ct_pf cb_pf
.endc
.end
