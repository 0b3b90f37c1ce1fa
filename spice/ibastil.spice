* Ibastil amplifier

* pair n-wells to substrate, estimate
* Neither the MOS models nor Magic's extraction carry this junction, so it is
* added here. The three drawn wells on TAIL have 881 um2 and 206 um (make
* layout prints them). The kit models no plain n-well junction, so the figures
* are those of its isolation-box n-well to substrate diode (ddnwpsub in the
* kit's diode models) at zero bias, 0.0701 fF/um2 and 0.4713 fF/um, which
* gives 159 fF.
* Reverse bias lowers this to about 0.6 times, and a plain well's bottom may
* be up to twice as heavy, so CW is known to within 0.5 to 2 times.
.param c_well=159f

.subckt ibastil VDD VSS INP INN OUT IBIAS EN

* bias and enable
xbias VDD VSS IBIAS EN PB NS ENB bias_gen

* input stage
xcore VDD VSS INP INN NS TAIL D1 D2 G1 G2 emi_core
xtail VDD PB TAIL stage1_load

* output stage
xout VDD VSS D2 OUT PB ENB stage2

* supply decoupling
xdecap VDD VSS decap

* pair n-wells to substrate
cwell TAIL VSS {c_well}

* wire-load estimates between leaves
cw_pb PB VSS 40f
cw_ns NS VSS 40f
cw_enb ENB VSS 20f
cw_tail TAIL VSS 20f
cw_d2 D2 VSS 20f
cw_out OUT VSS 30f

.ends ibastil
