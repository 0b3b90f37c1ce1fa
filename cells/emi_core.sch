v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {source followers} -60 -380 0 0 0.4 0.4 {}
T {follower sinks} -60 140 0 0 0.4 0.4 {}
T {PMOS pair, one n-well each} 640 -380 0 0 0.4 0.4 {}
T {mirror load} 640 140 0 0 0.4 0.4 {}
T {dummies} 1240 -380 0 0 0.4 0.4 {}
T {weak inversion, least Vgs} 40 -290 0 0 0.2 0.2 {}
T {weak inversion, least Vgs} 340 -290 0 0 0.2 0.2 {}
T {10 pF, bottom plate on the pin} 20 -140 0 0 0.2 0.2 {}
T {10 pF, bottom plate on the pin} 320 -140 0 0 0.2 0.2 {}
T {8x NS ref, Vdsat 0.15 V} 40 230 0 0 0.2 0.2 {}
T {8x NS ref, Vdsat 0.15 V} 340 230 0 0 0.2 0.2 {}
T {Vov 0.28 V, wide for noise} 740 -290 0 0 0.2 0.2 {}
T {Vov 0.28 V, wide for noise} 1040 -290 0 0 0.2 0.2 {}
T {1.0 pF, gm CT = gmb CB in all, extracted} 720 -140 0 0 0.2 0.2 {}
T {1.0 pF, gm CT = gmb CB in all, extracted} 1020 -140 0 0 0.2 0.2 {}
T {1.5 pF, neutralizes TAIL's load, bottom plate on the pin} 720 0 0 0 0.2 0.2 {}
T {1.5 pF, neutralizes TAIL's load, bottom plate on the pin} 1020 0 0 0 0.2 0.2 {}
T {1.0 pF as CT, the part of CT in all on VSS} 20 0 0 0 0.2 0.2 {}
T {1.0 pF as CT, the part of CT in all on VSS} 320 0 0 0 0.2 0.2 {}
T {W/L 17.5, low gm for noise} 740 230 0 0 0.2 0.2 {}
T {W/L 17.5, low gm for noise} 1040 230 0 0 0.2 0.2 {}
T {row ends of each quad} 1300 -350 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -270 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 -240 0 0 {name=p3 lab=INP}
C {devices/iopin.sym} -300 -210 0 0 {name=p4 lab=INN}
C {devices/iopin.sym} -300 -180 0 0 {name=p5 lab=NS}
C {devices/iopin.sym} -300 -150 0 0 {name=p6 lab=TAIL}
C {devices/iopin.sym} -300 -120 0 0 {name=p7 lab=D1}
C {devices/iopin.sym} -300 -90 0 0 {name=p8 lab=D2}
C {devices/iopin.sym} -300 -60 0 0 {name=p9 lab=G1}
C {devices/iopin.sym} -300 -30 0 0 {name=p10 lab=G2}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -260 0 0 {name=MF1 l=1u w=400u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -290 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -260 0 0 {name=l2 lab=INN}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l3 lab=G1}
C {devices/lab_pin.sym} 20 -260 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -260 0 0 {name=MF2 l=1u w=400u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -290 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 280 -260 0 0 {name=l6 lab=INP}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l7 lab=G2}
C {devices/lab_pin.sym} 320 -260 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 -120 0 0 {name=CB1 model=cap_cmim w=80e-6 l=84e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -150 0 0 {name=l9 lab=G1}
C {devices/lab_pin.sym} 0 -90 0 0 {name=l10 lab=INN}
C {sg13g2_pr/cap_cmim.sym} 300 -120 0 0 {name=CB2 model=cap_cmim w=80e-6 l=84e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -150 0 0 {name=l11 lab=G2}
C {devices/lab_pin.sym} 300 -90 0 0 {name=l12 lab=INP}
C {sg13g2_pr/cap_cmim.sym} 0 20 0 0 {name=CG1 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -10 0 0 {name=l61 lab=G1}
C {devices/lab_pin.sym} 0 50 0 0 {name=l62 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 300 20 0 0 {name=CG2 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -10 0 0 {name=l63 lab=G2}
C {devices/lab_pin.sym} 300 50 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=MS1 l=2u w=200u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l13 lab=G1}
C {devices/lab_pin.sym} -20 260 0 0 {name=l14 lab=NS}
C {devices/lab_pin.sym} 20 290 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 260 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 260 0 0 {name=MS2 l=2u w=200u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 230 0 1 {name=l17 lab=G2}
C {devices/lab_pin.sym} 280 260 0 0 {name=l18 lab=NS}
C {devices/lab_pin.sym} 320 290 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 320 260 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -260 0 0 {name=MP1 l=2u w=150u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -290 0 1 {name=l21 lab=TAIL}
C {devices/lab_pin.sym} 680 -260 0 0 {name=l22 lab=G1}
C {devices/lab_pin.sym} 720 -230 0 1 {name=l23 lab=D1}
C {devices/lab_pin.sym} 720 -260 0 1 {name=l24 lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -260 0 0 {name=MP2 l=2u w=150u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -290 0 1 {name=l25 lab=TAIL}
C {devices/lab_pin.sym} 980 -260 0 0 {name=l26 lab=G2}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l27 lab=D2}
C {devices/lab_pin.sym} 1020 -260 0 1 {name=l28 lab=TAIL}
C {sg13g2_pr/cap_cmim.sym} 700 -120 0 0 {name=CT1 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -150 0 0 {name=l29 lab=TAIL}
C {devices/lab_pin.sym} 700 -90 0 0 {name=l30 lab=G1}
C {sg13g2_pr/cap_cmim.sym} 1000 -120 0 0 {name=CT2 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -150 0 0 {name=l31 lab=TAIL}
C {devices/lab_pin.sym} 1000 -90 0 0 {name=l32 lab=G2}
C {sg13g2_pr/cap_cmim.sym} 700 20 0 0 {name=CX1 model=cap_cmim w=31.598e-6 l=31.598e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -10 0 0 {name=l57 lab=TAIL}
C {devices/lab_pin.sym} 700 50 0 0 {name=l58 lab=INN}
C {sg13g2_pr/cap_cmim.sym} 1000 20 0 0 {name=CX2 model=cap_cmim w=31.598e-6 l=31.598e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -10 0 0 {name=l59 lab=TAIL}
C {devices/lab_pin.sym} 1000 50 0 0 {name=l60 lab=INP}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 260 0 0 {name=M3 l=8u w=140u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 230 0 1 {name=l33 lab=D1}
C {devices/lab_pin.sym} 680 260 0 0 {name=l34 lab=D1}
C {devices/lab_pin.sym} 720 290 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 720 260 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 260 0 0 {name=M4 l=8u w=140u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l37 lab=D2}
C {devices/lab_pin.sym} 980 260 0 0 {name=l38 lab=D1}
C {devices/lab_pin.sym} 1020 290 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1020 260 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -260 0 0 {name=MDF l=1u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -290 0 1 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 1280 -260 0 0 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 1320 -230 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1320 -260 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -260 0 0 {name=MDP l=2u w=30u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -290 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 1480 -260 0 0 {name=l46 lab=VDD}
C {devices/lab_pin.sym} 1520 -230 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 1520 -260 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -120 0 0 {name=MDS l=2u w=50u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -150 0 1 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 1280 -120 0 0 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 1320 -90 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1320 -120 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -120 0 0 {name=MDM l=8u w=56u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -150 0 1 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 1480 -120 0 0 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 1520 -90 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1520 -120 0 1 {name=l56 lab=VSS}
