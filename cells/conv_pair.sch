v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PMOS pair, gates on the pins} -60 -380 0 0 0.4 0.4 {}
T {mirror load} -60 140 0 0 0.4 0.4 {}
T {dummies} 540 -380 0 0 0.4 0.4 {}
T {wire-load estimates} 540 140 0 0 0.4 0.4 {}
T {same as emi_core pair} 40 -290 0 0 0.2 0.2 {}
T {same as emi_core pair} 340 -290 0 0 0.2 0.2 {}
T {same as emi_core mirror} 40 230 0 0 0.2 0.2 {}
T {same as emi_core mirror} 340 230 0 0 0.2 0.2 {}
T {estimates, in place of extraction} 600 170 0 0 0.2 0.2 {}
T {same as emi_core dummy, well on VDD} 640 -290 0 0 0.2 0.2 {}
T {same as emi_core dummy} 840 -290 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -330 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -300 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 -270 0 0 {name=p3 lab=INP}
C {devices/iopin.sym} -300 -240 0 0 {name=p4 lab=INN}
C {devices/iopin.sym} -300 -210 0 0 {name=p5 lab=TAIL}
C {devices/iopin.sym} -300 -180 0 0 {name=p6 lab=D1}
C {devices/iopin.sym} -300 -150 0 0 {name=p7 lab=D2}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -260 0 0 {name=MP1 l=2u w=150u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -290 0 1 {name=l1 lab=TAIL}
C {devices/lab_pin.sym} -20 -260 0 0 {name=l2 lab=INN}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l3 lab=D1}
C {devices/lab_pin.sym} 20 -260 0 1 {name=l4 lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -260 0 0 {name=MP2 l=2u w=150u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -290 0 1 {name=l5 lab=TAIL}
C {devices/lab_pin.sym} 280 -260 0 0 {name=l6 lab=INP}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l7 lab=D2}
C {devices/lab_pin.sym} 320 -260 0 1 {name=l8 lab=TAIL}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=M3 l=8u w=140u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l9 lab=D1}
C {devices/lab_pin.sym} -20 260 0 0 {name=l10 lab=D1}
C {devices/lab_pin.sym} 20 290 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 20 260 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 260 0 0 {name=M4 l=8u w=140u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 230 0 1 {name=l13 lab=D2}
C {devices/lab_pin.sym} 280 260 0 0 {name=l14 lab=D1}
C {devices/lab_pin.sym} 320 290 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 320 260 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -260 0 0 {name=MDP l=2u w=30u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -290 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 580 -260 0 0 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 620 -260 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -260 0 0 {name=MDM l=8u w=56u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -290 0 1 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 780 -260 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 820 -260 0 1 {name=l24 lab=VSS}
C {devices/capa.sym} 600 260 0 0 {name=CWD1 value=15f}
C {devices/lab_pin.sym} 600 230 0 0 {name=l25 lab=D1}
C {devices/lab_pin.sym} 600 290 0 0 {name=l26 lab=VSS}
C {devices/capa.sym} 700 260 0 0 {name=CWD2 value=15f}
C {devices/lab_pin.sym} 700 230 0 0 {name=l27 lab=D2}
C {devices/lab_pin.sym} 700 290 0 0 {name=l28 lab=VSS}
C {devices/capa.sym} 800 260 0 0 {name=CWT value=15f}
C {devices/lab_pin.sym} 800 230 0 0 {name=l29 lab=TAIL}
C {devices/lab_pin.sym} 800 290 0 0 {name=l30 lab=VSS}
