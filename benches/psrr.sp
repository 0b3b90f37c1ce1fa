* Supply rejection of the follower, VDD to OUT
.include $ROOT/spice/ibastil.spice
.include $ROOT/benches/op_rig.inc
.param acin=0

* The bias current, INP and the load return stay on the bench's clean supply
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

* One volt on VDD, and OUT per volt
alter @vdd[acmag] = 1
ac dec 20 1e3 1.2e8
let psrr = -db(v(out))
meas ac psrr_1khz_db find psrr at=1e3
meas ac psrr_100khz_db find psrr at=1e5
meas ac psrr_1mhz_db find psrr at=1e6
meas ac psrr_10mhz_db find psrr at=1e7
meas ac psrr_100mhz_db find psrr at=1e8
print psrr_1khz_db psrr_100khz_db psrr_1mhz_db psrr_10mhz_db psrr_100mhz_db
.endc
.end
