* Capacitance at INP and INN of the macro, 800 MHz
.include $ROOT/spice/ibastil.spice
.include $ROOT/benches/op_rig.inc
.param acin=0

* INN takes its DC from OUT through a choke and its drive from a second 50 Ohm
* generator through a blocking capacitor, both parts of the bench
xdut VDD 0 INP INN OUT IBIAS EN ibastil
LFB OUT INN 1m
VINN GN 0 dc 0 ac 0
RSN GN GB 50
CBK GB INN 1u
.include $ROOT/benches/core_probes.inc

.control
set num_threads=1
op
.include $ROOT/benches/alive.inc
if alive = 0
  echo "no figure: the amplifier is not alive at its operating point"
  quit 1
end

* Drive each pin in turn, the other held by its generator's 50 Ohm
alter @vcm[acmag] = 1
ac lin 1 800e6 800e6
let cin_inp_800mhz_pf = imag(-i(vcm) / v(inp)) / (2 * pi * 800e6) * 1e12
print cin_inp_800mhz_pf
alter @vcm[acmag] = 0
alter @vinn[acmag] = 1
ac lin 1 800e6 800e6
let cin_inn_800mhz_pf = imag(-i(vinn) / v(inn)) / (2 * pi * 800e6) * 1e12
print cin_inn_800mhz_pf

* The first drive's figure lives in the plot of its own run
let pin_mismatch_pct = 100 * (cin_inn_800mhz_pf - ac1.cin_inp_800mhz_pf) / ac1.cin_inp_800mhz_pf
print pin_mismatch_pct
.endc
.end
