* Ibastil amplifier

.subckt ibastil VDD VSS INP INN OUT IBIAS EN

* bias and enable
xbias VDD VSS IBIAS EN PB NS ENB bias_gen

* input stage
xcore VDD VSS INP INN NS TAIL D1 D2 emi_core
xtail VDD PB TAIL stage1_load

* output stage
xout VDD VSS D2 OUT PB ENB stage2

* pair n-wells to substrate, estimate
* Two wells of about 28 um x 13 um. Neither the MOS models nor Magic's extraction
* carry this junction, so it stays after the core is drawn.
cwell TAIL VSS 120f

* wire-load estimates between leaves
cw_pb PB VSS 40f
cw_ns NS VSS 40f
cw_enb ENB VSS 20f
cw_tail TAIL VSS 20f
cw_d2 D2 VSS 20f
cw_out OUT VSS 30f

.ends ibastil
