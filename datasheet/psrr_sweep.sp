* Supply rejection of the follower, 1 kHz to 100 MHz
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
  echo "no curve: the amplifier is not alive at its operating point"
  quit 1
end

* Sweep one volt on VDD, as the psrr bench does
alter @vdd[acmag] = 1
ac dec 20 1e3 1e8
let psrr = -db(v(out))
meas ac psrr_1khz_db find psrr at=1e3
meas ac psrr_100khz_db find psrr at=1e5
print psrr_1khz_db psrr_100khz_db

* Copy the curve into a plot of real vectors for the raw reader
setplot new
let frequency_hz = real(ac1.frequency)
let psrr_db = ac1.psrr
setscale frequency_hz
set filetype=binary
write psrr_sweep.raw frequency_hz psrr_db
.endc
.end
