v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ibastil symbol with a port on every pin} -80 -140 0 0 0.3 0.3 {}
C {ibastil.sym} 0 0 0 0 {name=x1}
C {iopin.sym} 0 -80 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 80 0 0 {name=p2 lab=VSS}
C {ipin.sym} -80 -20 0 0 {name=p3 lab=INP}
C {ipin.sym} -80 20 0 0 {name=p4 lab=INN}
C {opin.sym} 80 0 0 0 {name=p5 lab=OUT}
C {ipin.sym} -40 80 0 0 {name=p6 lab=IBIAS}
C {ipin.sym} -40 -80 0 0 {name=p7 lab=EN}
