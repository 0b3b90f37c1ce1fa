* The cells of bench en_low
* emi_core, extracted by Magic
.subckt emi_core VDD VSS INP INN NS TAIL D1 D2 G1 G2
.ends
* bias_gen, extracted by Magic
.subckt bias_gen VDD VSS
.ends
* decap, extracted by Magic
.subckt decap VDD VSS
.ends
* stage1_load, extracted by Magic
.subckt stage1_load VDD VSS
.ends
* stage2, extracted by Magic
.subckt stage2 VDD VSS
.ends
