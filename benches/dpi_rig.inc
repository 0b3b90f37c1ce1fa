* Direct power injection rig

* DC supply through the decoupling network, from the operating point
* The 5 uH keeps the generator off the supply, and its 1 Ohm of series
* resistance is that of a small wound inductor.
VDD SUPPLY 0 {vdd}
RDEC SUPPLY DEC 1
LDEC DEC FEED 5u

* generator onto the VDD pin through the injection capacitor
* The generator returns to the supply's terminal, which is AC ground as VSS
* is, so the 6.8 nF holds no DC charge. With 3.3 V across it ngspice fails its
* first time steps at 800 MHz.
VSRC SRC SUPPLY sin(0 {amp} {freq} {ton})
RGEN SRC GEN 50
CINJ GEN FEED 6.8n

* pin current, for the chip's capacitance
VPIN FEED VDD 0

* bench's own clean supply for the bias current and the enable
VBENCH VB 0 {vdd}
IIB VB IBIAS 10u
RIB VB IBIAS 10meg
CIB IBIAS 0 1p
VEN ENS 0 {vdd}
REN ENS EN 1k
CEN EN 0 1p

* sensor at mid-supply of the clean supply, through 50 Ohm
VCM CM 0 {vdd/2}
RS CM INP 50

* rated load, returned to the clean mid-supply
CL OUT 0 20p
RL OUT MID 10k
VMID MID 0 {vdd/2}

xdut VDD 0 INP OUT OUT IBIAS EN ibastil
