v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tail source} -60 -120 0 0 0.4 0.4 {}
T {10x PB ref, 200 uA} 40 -40 0 0 0.2 0.2 {}
T {L 1u keeps Vsd headroom} 40 -20 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -60 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -30 0 0 {name=p2 lab=PB}
C {devices/iopin.sym} -300 0 0 0 {name=p3 lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MT l=1u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=PB}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=TAIL}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
