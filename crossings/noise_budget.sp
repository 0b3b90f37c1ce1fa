* Input noise budget by device
.include $ROOT/spice/ibastil.spice
.include $ROOT/benches/op_rig.inc
.param acin=1

xdut VDD 0 INP OUT OUT IBIAS EN ibastil

.control
set num_threads=1
op
noise v(out) VCM lin 1 100e3 100e3 1
print all > budget.txt
.endc
.end
