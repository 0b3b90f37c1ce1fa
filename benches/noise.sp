* Input noise of the follower
.include $ROOT/spice/ibastil.spice
.include $ROOT/benches/op_rig.inc
.param acin=1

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

* Refer OUT to the generator, which includes the 50 Ohm source
noise v(out) VCM lin 1 100e3 100e3
setplot noise1
let en_nv = inoise_spectrum * 1e9
print en_nv
.endc
.end
