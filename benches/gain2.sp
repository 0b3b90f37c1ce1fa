* Loop gain and phase margin in a non-inverting gain of 2
.include $ROOT/spice/ibastil.spice
.include $ROOT/benches/op_rig.inc
.param acin=0

xdut VDD 0 INP INN OUT IBIAS EN ibastil
.include $ROOT/benches/core_probes.inc

* feedback divider, 100 kOhm from OUT to INN and from INN to mid-supply
RF FB INN 100k
RG INN MID 100k

* Inject in series with the feedback wire, between OUT and the divider. The
* loop stays closed at DC, and OUT keeps driving the divider and INN.
VINJ FB OUT dc 0 ac 1

.control
set num_threads=1
op
.include $ROOT/benches/alive.inc
if alive = 0
  echo "no figure: the amplifier is not alive at its operating point"
  quit 1
end

ac dec 40 1 1e9
let loop = -v(out) / v(fb)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac gain2_gain_db find loop_db at=1
meas ac fc when loop_db=0
meas ac phase_c find loop_deg when loop_db=0
let gain2_fc_mhz = fc / 1e6
let gain2_pm_deg = 180 + phase_c
print gain2_gain_db gain2_fc_mhz gain2_pm_deg
.endc
.end
