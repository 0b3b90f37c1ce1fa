* Ibastil amplifier

* pair n-wells to substrate, estimate
* Two wells of about 28 um x 13 um. Neither the MOS models nor Magic's extraction
* carry this junction, so it stays after the core is drawn.
.param c_well=120f

.subckt ibastil VDD VSS INP INN OUT IBIAS EN

* bias and enable
xbias VDD VSS IBIAS EN PB NS ENB bias_gen

* input stage
xcore VDD VSS INP INN NS TAIL D1 D2 G1 G2 emi_core
xtail VDD PB TAIL stage1_load

* output stage
xout VDD VSS D2 OUT PB ENB stage2

* pair n-wells to substrate
cwell TAIL VSS {c_well}

* wire-load estimates between leaves
cw_pb PB VSS 40f
cw_ns NS VSS 40f
cw_enb ENB VSS 20f
cw_tail TAIL VSS 20f
cw_d2 D2 VSS 20f
cw_out OUT VSS 30f

* wire-load estimates inside emi_core, dropped once the core is drawn
cw_g1 G1 VSS 20f
cw_g2 G2 VSS 20f
cw_d1 D1 VSS 15f
cw_d2_core D2 VSS 15f
cw_tail_core TAIL VSS 15f

.ends ibastil
