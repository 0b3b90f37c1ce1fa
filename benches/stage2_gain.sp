* Low-frequency gain of the drawn output stage with the rated load
VDD VDD 0 {vdd}

* PB reference, a copy of MP7 carrying 20 uA from a source with 10 MOhm across it
xref PB PB VDD VDD sg13_hv_pmos w=10u l=1u ng=1
IREF PB 0 20u
RREF PB 0 10meg

* clamp off
VENB ENB 0 0

* D2 driven directly, its DC found below
VD2 D2 0 dc 0.8 ac 1

* rated load
CL OUT 0 20p
RL OUT MID 10k
VMID MID 0 {vdd/2}

xdut VDD 0 D2 OUT PB ENB stage2

.control
set num_threads=1

* Find the D2 that puts OUT at mid-supply
dc VD2 0.3 1.5 1m
meas dc d2_coarse when v(out)=v(mid) fall=1
let low = d2_coarse - 5m
let high = d2_coarse + 5m
dc VD2 $&low $&high 10u
meas dc d2_v when v(out)=v(mid) fall=1
print d2_v

* Bias D2 there and read the gain at 10 Hz
alter VD2 dc = $&d2_v
op
let out_v = v(out)
let out_error_mv = (v(out) - v(mid)) * 1000
print out_v out_error_mv
ac dec 10 10 10
let gain = mag(v(out))
let stage2_gain_db = db(gain)
print stage2_gain_db
.endc
.end
