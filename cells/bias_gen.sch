v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias generator} -500 -900 0 0 0.5 0.5 {}
T {Typed out by bias_gen_sch.py. Edit its device table, not this file.} -500 -840 0 0 0.25 0.25 {}
C {devices/iopin.sym} -450 -760 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -450 -720 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -450 -680 0 0 {name=p3 lab=IBIAS}
C {devices/iopin.sym} -450 -640 0 0 {name=p4 lab=EN}
C {devices/iopin.sym} -450 -600 0 0 {name=p5 lab=PB}
C {devices/iopin.sym} -450 -560 0 0 {name=p6 lab=NS}
C {devices/iopin.sym} -450 -520 0 0 {name=p7 lab=ENB}
T {enable} -60 -760 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -600 0 0 {name=MP8 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l8 lab=VDD}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l9 lab=ENB}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l10 lab=VDD}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l11 lab=EN}
T {wider, drives the ENB pin} 110 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -440 0 0 {name=MN8 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l12 lab=ENB}
C {devices/lab_pin.sym} 20 -410 0 1 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 20 -440 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} -20 -440 0 0 {name=l15 lab=EN}
T {short L, fast ENB edge} 110 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -280 0 0 {name=MP9 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -310 0 1 {name=l16 lab=VDD}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l17 lab=en_buf}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l18 lab=VDD}
C {devices/lab_pin.sym} -20 -280 0 0 {name=l19 lab=ENB}
T {short L, internal load} 110 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -120 0 0 {name=MN9 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l20 lab=en_buf}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} -20 -120 0 0 {name=l23 lab=ENB}
T {short L, internal load} 110 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 40 0 0 {name=MP10 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 10 0 1 {name=l24 lab=VDD}
C {devices/lab_pin.sym} 20 70 0 1 {name=l25 lab=PB}
C {devices/lab_pin.sym} 20 40 0 1 {name=l26 lab=VDD}
C {devices/lab_pin.sym} -20 40 0 0 {name=l27 lab=en_buf}
T {short L switch, PB off} 110 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MP11 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l28 lab=VDD}
C {devices/lab_pin.sym} 20 230 0 1 {name=l29 lab=pgate}
C {devices/lab_pin.sym} 20 200 0 1 {name=l30 lab=VDD}
C {devices/lab_pin.sym} -20 200 0 0 {name=l31 lab=en_buf}
T {short L switch, pgate off} 110 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 360 0 0 {name=MN12 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 1 {name=l32 lab=NS}
C {devices/lab_pin.sym} 20 390 0 1 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 20 360 0 1 {name=l34 lab=VSS}
C {devices/lab_pin.sym} -20 360 0 0 {name=l35 lab=ENB}
T {short L switch, NS off} 110 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=MN13 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 1 {name=l36 lab=mirror_gate}
C {devices/lab_pin.sym} 20 550 0 1 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 20 520 0 1 {name=l38 lab=VSS}
C {devices/lab_pin.sym} -20 520 0 0 {name=l39 lab=ENB}
T {short L switch, mirror off} 110 510 0 0 0.2 0.2 {}
T {IBIAS input and RC filter} 540 -760 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -600 0 0 {name=MN5 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -630 0 1 {name=l40 lab=IBIAS}
C {devices/lab_pin.sym} 620 -570 0 1 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 620 -600 0 1 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l43 lab=IBIAS}
T {W/L 10, 10 uA input} 710 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -280 0 0 {name=R2 w=1e-6 l=385e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -310 0 1 {name=l44 lab=IBIAS}
C {devices/lab_pin.sym} 600 -250 0 1 {name=l45 lab=mirror_gate}
T {100 kOhm, no DC current} 710 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 40 0 0 {name=C1 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 10 0 1 {name=l46 lab=mirror_gate}
C {devices/lab_pin.sym} 600 70 0 1 {name=l47 lab=VSS}
T {5 pF, pole near 320 kHz} 710 30 0 0 0.2 0.2 {}
T {Keep the RC pole well below the EMI band.} 540 200 0 0 0.2 0.2 {}
T {PB mirror} 1140 -760 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -600 0 0 {name=MP7 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -630 0 1 {name=l48 lab=VDD}
C {devices/lab_pin.sym} 1220 -570 0 1 {name=l49 lab=PB}
C {devices/lab_pin.sym} 1220 -600 0 1 {name=l50 lab=VDD}
C {devices/lab_pin.sym} 1180 -600 0 0 {name=l51 lab=PB}
T {fixed by PB loads, 20 uA} 1310 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -280 0 0 {name=MN6a l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -310 0 1 {name=l52 lab=PB}
C {devices/lab_pin.sym} 1220 -250 0 1 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 1220 -280 0 1 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 1180 -280 0 0 {name=l55 lab=mirror_gate}
T {unit of MN5, 2x total} 1310 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -120 0 0 {name=MN6b l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -150 0 1 {name=l56 lab=PB}
C {devices/lab_pin.sym} 1220 -90 0 1 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 1220 -120 0 1 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 1180 -120 0 0 {name=l59 lab=mirror_gate}
T {unit of MN5, 2x total} 1310 -130 0 0 0.2 0.2 {}
T {beta-multiplier} 1740 -760 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -600 0 0 {name=MP4 l=2u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -630 0 1 {name=l60 lab=VDD}
C {devices/lab_pin.sym} 1820 -570 0 1 {name=l61 lab=pgate}
C {devices/lab_pin.sym} 1820 -600 0 1 {name=l62 lab=VDD}
C {devices/lab_pin.sym} 1780 -600 0 0 {name=l63 lab=pgate}
T {long L for rout} 1910 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -600 0 0 {name=MP3 l=2u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -630 0 1 {name=l64 lab=VDD}
C {devices/lab_pin.sym} 2420 -570 0 1 {name=l65 lab=NS}
C {devices/lab_pin.sym} 2420 -600 0 1 {name=l66 lab=VDD}
C {devices/lab_pin.sym} 2380 -600 0 0 {name=l67 lab=pgate}
T {long L for rout} 2510 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -280 0 0 {name=MN1 l=2u w=25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -310 0 1 {name=l68 lab=NS}
C {devices/lab_pin.sym} 2420 -250 0 1 {name=l69 lab=VSS}
C {devices/lab_pin.sym} 2420 -280 0 1 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 2380 -280 0 0 {name=l71 lab=NS}
T {W/L 12.5, 10 uA ref} 2510 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -280 0 0 {name=MN2a l=2u w=25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -310 0 1 {name=l72 lab=pgate}
C {devices/lab_pin.sym} 1820 -250 0 1 {name=l73 lab=res_top}
C {devices/lab_pin.sym} 1820 -280 0 1 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 1780 -280 0 0 {name=l75 lab=NS}
T {unit of MN1, K=4} 1910 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -120 0 0 {name=MN2b l=2u w=25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -150 0 1 {name=l76 lab=pgate}
C {devices/lab_pin.sym} 1820 -90 0 1 {name=l77 lab=res_top}
C {devices/lab_pin.sym} 1820 -120 0 1 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 1780 -120 0 0 {name=l79 lab=NS}
T {unit of MN1} 1910 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 40 0 0 {name=MN2c l=2u w=25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 10 0 1 {name=l80 lab=pgate}
C {devices/lab_pin.sym} 1820 70 0 1 {name=l81 lab=res_top}
C {devices/lab_pin.sym} 1820 40 0 1 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 1780 40 0 0 {name=l83 lab=NS}
T {unit of MN1} 1910 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 200 0 0 {name=MN2d l=2u w=25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l84 lab=pgate}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l85 lab=res_top}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l86 lab=VSS}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l87 lab=NS}
T {unit of MN1} 1910 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 520 0 0 {name=R1 w=2e-6 l=58e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1800 490 0 1 {name=l88 lab=res_top}
C {devices/lab_pin.sym} 1800 550 0 1 {name=l89 lab=VSS}
T {7.6 kOhm sets 10 uA} 1910 510 0 0 0.2 0.2 {}
T {RF holds} 3540 -760 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 -600 0 0 {name=MCPB l=10u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 -630 0 1 {name=l90 lab=VDD}
C {devices/lab_pin.sym} 3620 -570 0 1 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 3620 -600 0 1 {name=l92 lab=VDD}
C {devices/lab_pin.sym} 3580 -600 0 0 {name=l93 lab=PB}
T {4 pF, PB rides on VDD at RF} 3710 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 -280 0 0 {name=MCNS l=10u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 -310 0 1 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 3620 -250 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 3620 -280 0 1 {name=l96 lab=VSS}
C {devices/lab_pin.sym} 3580 -280 0 0 {name=l97 lab=NS}
T {4 pF, NS stays on VSS at RF} 3710 -290 0 0 0.2 0.2 {}
T {Without them MT, M7 and the sinks see supply ripple
between gate and source. MCPB is strongly inverted, MCNS only moderately.} 3540 -120 0 0 0.2 0.2 {}
T {start-up} 2940 -760 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -600 0 0 {name=MPS1 l=100u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 -630 0 1 {name=l98 lab=VDD}
C {devices/lab_pin.sym} 3020 -570 0 1 {name=l99 lab=pull_1}
C {devices/lab_pin.sym} 3020 -600 0 1 {name=l100 lab=VDD}
C {devices/lab_pin.sym} 2980 -600 0 0 {name=l101 lab=VSS}
T {long L limits 0.2 uA} 3110 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -440 0 0 {name=MPS2 l=100u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 -470 0 1 {name=l102 lab=pull_1}
C {devices/lab_pin.sym} 3020 -410 0 1 {name=l103 lab=pull_2}
C {devices/lab_pin.sym} 3020 -440 0 1 {name=l104 lab=VDD}
C {devices/lab_pin.sym} 2980 -440 0 0 {name=l105 lab=VSS}
T {long L limits 0.2 uA} 3110 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -280 0 0 {name=MPS0 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 -310 0 1 {name=l106 lab=pull_2}
C {devices/lab_pin.sym} 3020 -250 0 1 {name=l107 lab=start}
C {devices/lab_pin.sym} 3020 -280 0 1 {name=l108 lab=VDD}
C {devices/lab_pin.sym} 2980 -280 0 0 {name=l109 lab=ENB}
T {small switch, low coupling} 3110 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 -120 0 0 {name=MNS2 l=2u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 -150 0 1 {name=l110 lab=start}
C {devices/lab_pin.sym} 3020 -90 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 3020 -120 0 1 {name=l112 lab=VSS}
C {devices/lab_pin.sym} 2980 -120 0 0 {name=l113 lab=NS}
T {outruns pull-up when live} 3110 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 40 0 0 {name=MNS3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 10 0 1 {name=l114 lab=start}
C {devices/lab_pin.sym} 3020 70 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 3020 40 0 1 {name=l116 lab=VSS}
C {devices/lab_pin.sym} 2980 40 0 0 {name=l117 lab=ENB}
T {short L clamp} 3110 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 200 0 0 {name=MNS4 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 170 0 1 {name=l118 lab=pgate}
C {devices/lab_pin.sym} 3020 230 0 1 {name=l119 lab=NS}
C {devices/lab_pin.sym} 3020 200 0 1 {name=l120 lab=VSS}
C {devices/lab_pin.sym} 2980 200 0 0 {name=l121 lab=start}
T {small injector, off when live} 3110 190 0 0 0.2 0.2 {}
T {Place the ENB switch MPS0 below the long devices.
Above them, it left the chain nodes floating and
ngspice stopped at the EN edge.} 2940 360 0 0 0.2 0.2 {}
