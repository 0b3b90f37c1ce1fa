* Impedance of the supply decoupling alone
VSUP SUP 0 {vdd}

* Bias VDD through a choke that leaves the AC current to the leaf
LBIAS SUP VDD 1
IZ 0 VDD dc 0 ac 1

xdut VDD 0 decap

.control
set num_threads=1
op

* Read |Z| as the voltage per ampere at each frequency
ac lin 1 100e6 100e6
let z_100mhz_ohm = mag(v(vdd))
let esr_100mhz_ohm = real(v(vdd))
let cap_100mhz_pf = -1e12 / (2 * pi * 100e6 * imag(v(vdd)))
print z_100mhz_ohm esr_100mhz_ohm cap_100mhz_pf

ac lin 1 800e6 800e6
let z_800mhz_ohm = mag(v(vdd))
let esr_800mhz_ohm = real(v(vdd))
print z_800mhz_ohm esr_800mhz_ohm
.endc
.end
