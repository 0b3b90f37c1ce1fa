* Drain-current noise of each device alone at its operating point
.include /work/main/tests/cases/model_noise_run/header.spice
.include /work/main/tests/cases/model_noise_run/cells.spice

* ma
vma_d1 nma_d1 0 dc 1
vma_g1 nma_g1 0 dc 0.8 ac 1
vma_vss nma_vss 0 dc 0
vma_sense nma_d1 nma_drain dc 0
xma nma_drain nma_g1 nma_vss nma_vss sg13_hv_nmos w=10u l=1u ng=2
hma oma 0 vma_sense 1

* mb
vmb_d1 nmb_d1 0 dc 1
vmb_pb nmb_pb 0 dc 2.3 ac 1
vmb_vdd nmb_vdd 0 dc {vdd}
vmb_sense nmb_d1 nmb_drain dc 0
xmb nmb_drain nmb_pb nmb_vdd nmb_vdd sg13_hv_pmos w=10u l=1u ng=2
hmb omb 0 vmb_sense 1

* rs, the generator's source resistance
vrs_drive nrs_drive 0 dc 0 ac 1
rrs nrs_drive nrs_drain 50
vrs_sense nrs_drain 0 dc 0
hrs ors 0 vrs_sense 1

.control
set num_threads=1
set numdgt=15
set wr_singlescale
set wr_vecnames
noise v(oma) vma_g1 dec 5 1000 100000
noise v(omb) vmb_pb dec 5 1000 100000
noise v(ors) vrs_drive dec 5 1000 100000
setplot noise1
let in_ma = noise1.onoise_spectrum
let in_mb = noise3.onoise_spectrum
let in_rs = noise5.onoise_spectrum
wrdata device_noise.txt in_ma in_mb in_rs
quit 0
.endc
.end
