* Follower rig

* supply ramp, and the bench's own supply for the bias source
* With powered=1 both start at full supply, so the run starts from the
* operating point and needs no start-up time.
.param powered=0
VDD VDD 0 pwl(0 {powered * vdd} {ramp} {vdd})
VBENCH VB 0 pwl(0 {powered * vdd} {ramp} {vdd})

* bias current with its source impedance
IIB VB IBIAS 10u
RIB VB IBIAS 10meg
CIB IBIAS 0 1p

* enable through its pad resistance and capacitance
REN ENS EN 1k
CEN EN 0 1p

* signal or interferer through 50 Ohm at mid-supply
VCM CM 0 {vdd/2}
VSRC SRC CM sin(0 {amp} {freq} {ton})
RS SRC INP 50

* rated load
CL OUT 0 20p
RL OUT MID 10k
VMID MID 0 {vdd/2}
