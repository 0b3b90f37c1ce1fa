* Ibastil amplifier, with its subcircuit line lost

xbias VDD VSS IBIAS EN PB NS ENB bias_gen
xcore VDD VSS INP INN NS TAIL D1 D2 G1 G2 emi_core
.ends ibastil
