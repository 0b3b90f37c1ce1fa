v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {supply decoupling} -60 -120 0 0 0.4 0.4 {}
T {about 108 pF, gate on VDD, inverted} 40 -40 0 0 0.2 0.2 {}
T {128 fingers of 37.5 um in parallel, each with its own gate resistance} 40 -20 0 0 0.2 0.2 {}
T {5 um fingers keep the channel RC far above 800 MHz} 40 0 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -60 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -30 0 0 {name=p2 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MD l=5u w=37.5u ng=1 m=128 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VSS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
