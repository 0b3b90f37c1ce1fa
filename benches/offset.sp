* Input offset of the follower
.include $ROOT/spice/ibastil.spice
.include $ROOT/benches/op_rig.inc
.param acin=0

xdut VDD 0 INP OUT OUT IBIAS EN ibastil
.include $ROOT/benches/core_probes.inc

.control
set num_threads=1
op
.include $ROOT/benches/alive.inc
if alive = 0
  echo "no figure: the amplifier is not alive at its operating point"
  quit 1
end
let vos_mv = (v(out) - v(inp)) * 1000
print vos_mv
.endc
.end
