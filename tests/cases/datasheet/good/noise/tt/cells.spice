* The cells of bench noise
* emi_core
.subckt emi_core VDD VSS INP INN NS TAIL D1 D2 G1 G2
.ends
* bias_gen
.subckt bias_gen VDD VSS
.ends
* decap
.subckt decap VDD VSS
.ends
* stage1_load
.subckt stage1_load VDD VSS
.ends
* stage2
.subckt stage2 VDD VSS
.ends
