* Input capacitance of the follower at INP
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
  echo "no figure: the amplifier is not alive at its operating point"
  quit 1
end

* Admittance at INP, fed from the generator through its 50 Ohm, one AC point
* at each frequency. VCM feeds nothing but RS, so its current is the pin
* current with the sign of a source.
ac lin 1 1e6 1e6
let cin_1mhz_pf = imag(-i(vcm) / v(inp)) / (2 * pi * 1e6) * 1e12
print cin_1mhz_pf

ac lin 1 100e6 100e6
let cin_100mhz_pf = imag(-i(vcm) / v(inp)) / (2 * pi * 100e6) * 1e12
print cin_100mhz_pf

* Pin amplitude per volt at the generator
ac lin 1 800e6 800e6
let cin_800mhz_pf = imag(-i(vcm) / v(inp)) / (2 * pi * 800e6) * 1e12
let pin_800mhz = mag(v(inp) / v(cm))
print cin_800mhz_pf pin_800mhz
.endc
.end
