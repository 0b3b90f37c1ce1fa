* Open-loop gain and phase of the follower, 1 Hz to 1 GHz
.include $ROOT/spice/ibastil.spice
.include $ROOT/benches/op_rig.inc
.param acin=0

* Inject in series with the feedback wire, as the loopgain bench does
xdut VDD 0 INP INN OUT IBIAS EN ibastil
.include $ROOT/benches/core_probes.inc
VINJ INN OUT dc 0 ac 1

.control
set num_threads=1
op
.include $ROOT/benches/alive.inc
if alive = 0
  echo "no curve: the amplifier is not alive at its operating point"
  quit 1
end

* Sweep the loop
ac dec 40 1 1e9
let loop = -v(out) / v(inn)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac gain_db find loop_db at=1
meas ac fu when loop_db=0
let gbw_mhz = fu / 1e6
print gain_db gbw_mhz

* Copy the curves into a plot of real vectors. The raw reader refuses complex
* plots, and the AC plot's frequency is complex.
setplot new
let frequency_hz = real(ac1.frequency)
let gain_db = ac1.loop_db
let phase_deg = ac1.loop_deg
setscale frequency_hz
set filetype=binary
write loop_sweep.raw frequency_hz gain_db phase_deg
.endc
.end
