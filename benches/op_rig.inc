* Follower rig at its operating point

* supply, and the bench's own supply for the bias source
VDD VDD 0 {vdd}
VBENCH VB 0 {vdd}

* bias current with its source impedance
IIB VB IBIAS 10u
RIB VB IBIAS 10meg

* enable tied high through its pad resistance
REN VB EN 1k

* input at mid-supply through 50 Ohm, or shifted to the common-mode trough
.param cm_shift=0
VCM CM 0 dc {vdd/2 + cm_shift} ac {acin}
RS CM INP 50

* rated load
CL OUT 0 20p
RL OUT MID 10k
VMID MID 0 {vdd/2}
