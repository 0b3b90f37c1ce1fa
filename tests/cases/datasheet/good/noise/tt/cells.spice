* The cells of bench noise
* bias_gen
* emi_core
.subckt emi_core VDD VSS INP INN NS TAIL D1 D2 G1 G2
.ends
