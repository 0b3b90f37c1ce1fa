* Conventional reference amplifier

.subckt conv_amp VDD VSS INP INN OUT IBIAS EN

* bias and enable
xbias VDD VSS IBIAS EN PB NS ENB bias_gen

* input stage, plain PMOS pair
xpair VSS INP INN TAIL D1 D2 conv_pair
xtail VDD PB TAIL stage1_load

* output stage
xout VDD VSS D2 OUT PB ENB stage2

* pair n-wells to substrate
* Its pair has the drawn core's sizes and wells, so it takes the same c_well,
* which spice/ibastil.spice defines and must be included first.
cwell TAIL VSS {c_well}

* wire-load estimates between leaves
cw_pb PB VSS 40f
cw_ns NS VSS 40f
cw_enb ENB VSS 20f
cw_tail TAIL VSS 20f
cw_d2 D2 VSS 20f
cw_out OUT VSS 30f

.ends conv_amp
