* Ibastil amplifier

* The drawn macro's schematic, which LVS matches. Its product netlist is the
* macro's extraction with the pair wells' capacitance added on TAIL
* (spice/product.py), because neither the MOS models nor the extraction carry it.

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

.ends ibastil
