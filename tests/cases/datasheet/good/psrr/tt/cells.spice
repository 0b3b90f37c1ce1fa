* The cells of bench input_cap
* emi_core, extracted by Magic
.subckt emi_core VDD VSS INP INN NS TAIL D1 D2 G1 G2
.ends
* bias_gen
