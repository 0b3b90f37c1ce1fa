v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {class-A output} -60 -180 0 0 0.4 0.4 {}
T {Miller compensation} 300 -180 0 0 0.4 0.4 {}
T {disable clamp} 600 -180 0 0 0.4 0.4 {}
T {17x PB ref, 340 uA} 40 -100 0 0 0.2 0.2 {}
T {Vgs near the mirror, wide for gain} 40 110 0 0 0.2 0.2 {}
T {8 pF, GBW 10 MHz} 330 -60 0 0 0.2 0.2 {}
T {about 2.3 kOhm, zero past output pole} 330 60 0 0 0.2 0.2 {}
T {small, only holds D2 low} 640 -60 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -120 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -90 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 -60 0 0 {name=p3 lab=D2}
C {devices/iopin.sym} -300 -30 0 0 {name=p4 lab=OUT}
C {devices/iopin.sym} -300 0 0 0 {name=p5 lab=PB}
C {devices/iopin.sym} -300 30 0 0 {name=p6 lab=ENB}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -80 0 0 {name=M7 l=1u w=170u ng=17 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l2 lab=PB}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l3 lab=OUT}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 80 0 0 {name=M6 l=1u w=64u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 50 0 1 {name=l5 lab=OUT}
C {devices/lab_pin.sym} -20 80 0 0 {name=l6 lab=D2}
C {devices/lab_pin.sym} 20 110 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 80 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 300 -80 0 0 {name=CC model=cap_cmim w=73e-6 l=73e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -110 0 0 {name=l9 lab=D2}
C {devices/lab_pin.sym} 300 -50 0 0 {name=l10 lab=CZ}
C {sg13g2_pr/rppd.sym} 300 80 0 0 {name=RZ w=2e-6 l=18e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 50 0 0 {name=l11 lab=CZ}
C {devices/lab_pin.sym} 300 110 0 0 {name=l12 lab=OUT}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -80 0 0 {name=MCL l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -110 0 1 {name=l13 lab=D2}
C {devices/lab_pin.sym} 580 -80 0 0 {name=l14 lab=ENB}
C {devices/lab_pin.sym} 620 -50 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 620 -80 0 1 {name=l16 lab=VSS}
