* Sink reference current of the bias generator alone after a supply ramp

.param ramp=1u

* supply ramp, and the bench's own supply for the bias source
VDD VDD 0 pwl(0 0 {ramp} {vdd})
VBENCH VB 0 pwl(0 0 {ramp} {vdd})

* bias current with its source impedance
IIB VB IBIAS 10u
RIB VB IBIAS 10meg
CIB IBIAS 0 1p

* enable through its pad resistance and capacitance
VEN ENS 0 pwl(0 0 {ramp} {vdd})
REN ENS EN 1k
CEN EN 0 1p

xbias VDD 0 IBIAS EN PB NS ENB bias_gen

* PB loads: the tail source MT and the output load M7, drains held at mid-supply
VPBD PBD 0 {vdd/2}
xload_mt PBD PB VDD VDD sg13_hv_pmos w=100u l=1u ng=10
xload_m7 PBD PB VDD VDD sg13_hv_pmos w=170u l=1u ng=17

* NS loads: the two follower sinks, drains held near the followers' sources.
* The current of the first is the figure.
VSINK1 DS1 0 0.8
VSINK2 DS2 0 0.8
xsink1 DS1 NS 0 0 sg13_hv_nmos w=200u l=2u ng=8
xsink2 DS2 NS 0 0 sg13_hv_nmos w=200u l=2u ng=8

* Read the reference over the last microsecond before 10 us, the amplifier's start-up
* target at its worst corner, by which time the bias must have long been running.
.option method=gear reltol=1e-4
.tran 10n 10u 0 20n

.control
set num_threads=1
save i(vsink1) v(ns)
run
meas tran isink avg i(vsink1) from=9u to=10u
meas tran ns_v avg v(ns) from=9u to=10u
let sink_ua = -isink * 1e6
let ns_mv = ns_v * 1000
print sink_ua ns_mv
.endc
.end
