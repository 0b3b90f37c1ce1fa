* Follower flatness of the input core alone
VDD VDD 0 {vdd}

* sink reference, as the beta-multiplier's diode carries it
INS VDD NS 10u
xref NS NS 0 0 sg13_hv_nmos w=25u l=2u ng=1

* tail current, and D2 held at the diode's voltage as the second stage would
ITAIL VDD TAIL 200u
ED2 D2 0 D1 0 1

* INP driven through 50 Ohm, INN quiet at mid-supply
VCM CM 0 dc {vdd/2} ac 1
RSP CM INP 50
VMID MID 0 {vdd/2}
RSN MID INN 50

xcore VDD 0 INP INN NS TAIL D1 D2 G1 G2 emi_core

.control
set num_threads=1
op
ac dec 40 1e6 1e9
let follower = mag(v(g2) / v(inp))
meas ac h_low find follower at=1e6
meas ac h_high find follower at=800e6
let flatness = h_high / h_low
print flatness
.endc
.end
