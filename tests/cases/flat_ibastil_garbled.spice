* ibastil, a small flat extraction for the model's netlist reader
.param c_well=159f
.subckt ibastil VDD VSS INP INN OUT IBIAS EN
X0 G1 NS VSS VSS sg13_hv_nmos ad=4.75p pd=25.38u as=4.75p ps=25.38u w=25u l=2u pre_layout=0
X1 G2 INP cap_cmim l=20u w=10u
X2 G2 INP cap_cmim l=20u
+ w=10u
X3 TAIL G1 cap_cmim l=25.8u w=25.8u
X4 VDD INP G2 VSS sg13_hv_nmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=1u pre_layout=0
X5 IBIAS a_974_272# VSS rppd l=38.5u w=1u
X6 xbias_pgate xbias_pgate VDD VDD sg13_hv_pmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=2u pre_layout=0
Cw0 G1 TAIL 5.43e-14
Cw1 TAIL G1 1.2e-1x5
Cw2 G2 VSS 1.33e-13
Cw3 TAIL a_974_272# 2.5e-15
Cw4 a_974_272# G2 4e-16
Cw5 a_974_272# VSS 3.3e-14
Cw6 xbias_pgate NS 2e-15
Cw7 TAIL w_0_0# 1e-15
Rfloat0 w_0_0# 0 1e15
cwell TAIL VSS {c_well}
.ends ibastil
