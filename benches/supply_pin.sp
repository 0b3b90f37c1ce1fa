* Supply-pin EMI offset, 400 mV at 3, 20, 100 and 800 MHz
.include $ROOT/spice/ibastil.spice

.param freq=3e6 amp=0.4 ton=1.2u
.include $ROOT/benches/dpi_rig.inc
.include $ROOT/benches/core_probes.inc

.option method=gear reltol=1e-4

* Run lengths as in the input-pin benches, settling plus two windows, except
* at 3 MHz, where PB and the IBIAS filter settle for microseconds after a
* fault that lets the supply ripple reach them
.control
set num_threads=1

* Chip capacitance at the pin, and its resonance with the 5 uH
alter @vsrc[acmag] = 1
ac lin 1 1e6 1e6
let chip_cap_pf = imag(i(vpin) / v(vdd)) / (2 * pi * 1e6) * 1e12
let resonance_mhz = 1 / (2 * pi * sqrt(5e-6 * chip_cap_pf * 1e-12)) / 1e6
print chip_cap_pf resonance_mhz
alter @vsrc[acmag] = 0

* Save lists are cleared by reset, so each run names its own

* 3 MHz, 16 + 2 x 3 periods after 1.2 us at the operating point
save v(out) v(inp) v(src) v(vdd) i(vdd)
save @n.xprobe_ms1.nsg13_hv_nmos[ids] @n.xprobe_ms2.nsg13_hv_nmos[ids]
tran 0.8333n 8.5333u 0 0.8333n
write supply_3mhz.raw

* 20 MHz, near the model's peak between the resonance and the decap's
* corner, 40 + 2 x 5 periods after 0.3 us
alterparam freq=20e6
alterparam ton=0.3u
reset
save v(out) v(inp) v(src) v(vdd) i(vdd)
save @n.xprobe_ms1.nsg13_hv_nmos[ids] @n.xprobe_ms2.nsg13_hv_nmos[ids]
tran 0.5n 2.8u 0 0.5n
write supply_20mhz.raw

* 100 MHz, 60 + 2 x 10 periods after 0.3 us, since the onset rings the 5 uH
* against the pin and moves its mean for about 0.5 us
alterparam freq=100e6
alterparam ton=0.3u
reset
save v(out) v(inp) v(src) v(vdd) i(vdd)
save @n.xprobe_ms1.nsg13_hv_nmos[ids] @n.xprobe_ms2.nsg13_hv_nmos[ids]
tran 0.1n 1.1u 0 0.1n
write supply_100mhz.raw

* 800 MHz, 320 + 2 x 40 periods after 0.1 us
alterparam freq=800e6
alterparam ton=0.1u
reset
save v(out) v(inp) v(src) v(vdd) i(vdd)
save @n.xprobe_ms1.nsg13_hv_nmos[ids] @n.xprobe_ms2.nsg13_hv_nmos[ids]
tran 31.25p 0.6u 0 31.25p
write supply_800mhz.raw
.endc
.end
