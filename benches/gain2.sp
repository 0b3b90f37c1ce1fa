* Loop gain and phase margin in a non-inverting gain of 2, bare and with a feedback capacitor
.include $ROOT/spice/ibastil.spice
.include $ROOT/benches/op_rig.inc
.param acin=0

xdut VDD 0 INP INN OUT IBIAS EN ibastil
.include $ROOT/benches/core_probes.inc

* feedback divider, 100 kOhm from OUT to INN and from INN to mid-supply
RF FB INN 100k
RG INN MID 100k

* CF across RF, left open for the bare loop and set to 3.3 pF for the second run.
* RF CF equal to RG Cin cancels the pole that the input capacitance (about 2.5 to
* 3.3 pF at 1 MHz over the corners) makes with the divider. CF is the standard
* value at the largest Cin, because a larger CF only moves the feedback factor from
* 1/2 towards 1, where the amplifier is stable as a follower.
CF FB INN 0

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

* Run the bare loop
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

* Run it again with CF
alter CF 3.3p
ac dec 40 1 1e9
let loop = -v(out) / v(fb)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac fc_cf when loop_db=0
meas ac phase_cf find loop_deg when loop_db=0
let gain2_cf_fc_mhz = fc_cf / 1e6
let gain2_cf_pm_deg = 180 + phase_cf
print gain2_cf_fc_mhz gain2_cf_pm_deg
.endc
.end
