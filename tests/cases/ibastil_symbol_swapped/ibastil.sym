v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="* ibastil: include the macro's extracted netlist in the deck"
}
V {}
S {}
E {}
L 4 -60 -60 -60 60 {}
L 4 -60 -60 60 0 {}
L 4 -60 60 60 0 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
L 4 0 -80 0 -30 {}
L 4 0 30 0 80 {}
L 4 -40 -80 -40 -50 {}
L 4 -40 50 -40 80 {}
L 4 -55 -20 -47 -20 {}
L 4 -51 -24 -51 -16 {}
L 4 -55 20 -47 20 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout pinnumber=1 use=power}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout pinnumber=2 use=ground}
B 5 -82.5 17.5 -77.5 22.5 {name=INP dir=in pinnumber=3}
B 5 -82.5 -22.5 -77.5 -17.5 {name=INN dir=in pinnumber=4}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=out pinnumber=5}
B 5 -42.5 77.5 -37.5 82.5 {name=IBIAS dir=in pinnumber=6}
B 5 -42.5 -82.5 -37.5 -77.5 {name=EN dir=in pinnumber=7}
T {VDD} 4 -60 0 0 0.15 0.15 {}
T {VSS} 4 50 0 0 0.15 0.15 {}
T {INP} -82 -34 0 0 0.15 0.15 {}
T {INN} -82 6 0 0 0.15 0.15 {}
T {OUT} 64 -14 0 0 0.15 0.15 {}
T {IBIAS} -36 62 0 0 0.15 0.15 {}
T {EN} -36 -74 0 0 0.15 0.15 {}
T {@symname} -28 -6 0 0 0.2 0.2 {}
T {@name} 20 -40 0 0 0.2 0.2 {}
