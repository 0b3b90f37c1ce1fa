* Input noise density of the follower, 10 Hz to 10 MHz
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
  echo "no curve: the amplifier is not alive at its operating point"
  quit 1
end

* Refer OUT to the generator, which includes the 50 Ohm source
noise v(out) VCM dec 20 10 10e6
setplot noise1
set filetype=binary
write noise_sweep.raw inoise_spectrum

* Repeat the noise bench's own point as a check on the sweep. meas finds
* nothing in a noise plot.
noise v(out) VCM lin 1 100e3 100e3
setplot noise3
let en_100khz_nv = inoise_spectrum * 1e9
print en_100khz_nv
.endc
.end
