* Conventional reference amplifier

.subckt conv_amp VDD VSS INP INN OUT IBIAS EN

* bias and enable
xbias VDD VSS IBIAS EN PB NS ENB bias_gen

* input stage, plain PMOS pair
xpair VDD VSS INP INN TAIL D1 D2 conv_pair
xtail VDD PB TAIL stage1_load

* output stage
xout VDD VSS D2 OUT PB ENB stage2

* pair n-wells to substrate
* The pair, the mirror and the dummies have emi_core's sizes, and the PMOS
* dummies' wells sit on VDD as in the drawn core, so TAIL carries the same
* pair wells and the same CW as the macro. c_well is the generated
* build/product/c_well.spice, which the deck must include.
cwell TAIL VSS {c_well}

* wire-load estimates between leaves
cw_pb PB VSS 40f
cw_ns NS VSS 40f
cw_enb ENB VSS 20f
cw_tail TAIL VSS 20f
cw_d2 D2 VSS 20f
cw_out OUT VSS 30f

.ends conv_amp
