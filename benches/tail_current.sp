* Tail current of the drawn tail source, from a copy of the PB reference
VDD VDD 0 {vdd}

* PB reference, a copy of MP7 carrying 20 uA from a source with 10 MOhm across it
xref PB PB VDD VDD sg13_hv_pmos w=10u l=1u ng=1
IREF PB 0 20u
RREF PB 0 10meg

* TAIL held where the pair holds it, the current read through a 0 V source
VTAIL HOLD 0 dc {vdd/2 + 0.9} ac 1
VSENSE TAIL HOLD 0

* Hold PB to VDD at RF, as MCPB does in the amplifier. Without it the reference's
* impedance multiplies MT's gate overlap by the mirror ratio.
CHOLD PB VDD 1u

xdut VDD PB TAIL stage1_load

.control
set num_threads=1
op
let tail_ua = i(vsense) * 1e6
let ratio = i(vsense) / 20e-6
print tail_ua ratio

* Read TAIL's capacitance at 100 MHz from the charging current of the holding source
ac lin 1 100e6 100e6
let tail_cap_ff = -imag(i(vsense)) / (2 * pi * 100e6) * 1e15
print tail_cap_ff
.endc
.end
