* Open-loop gain and phase margin of the follower
.include $ROOT/spice/ibastil.spice
.include $ROOT/benches/op_rig.inc
.param acin=0

* Inject in series with the feedback wire. The loop stays closed at DC and
* INN keeps loading OUT, as in the follower.
xdut VDD 0 INP INN OUT IBIAS EN ibastil
.include $ROOT/benches/core_probes.inc
VINJ INN OUT dc 0 ac 1

.control
set num_threads=1
op
.include $ROOT/benches/alive.inc
if alive = 0
  echo "no figure: the amplifier is not alive at its operating point"
  quit 1
end

ac dec 40 1 1e9
let loop = -v(out) / v(inn)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac gain_db find loop_db at=1
meas ac fu when loop_db=0
meas ac phase_u find loop_deg when loop_db=0
let gbw_mhz = fu / 1e6
let pm_deg = 180 + phase_u
print gain_db gbw_mhz pm_deg
.endc
.end
