* conv_pair with its PMOS dummy on TAIL
**.subckt conv_pair VDD VSS INP INN TAIL D1 D2
*.iopin VDD
*.iopin VSS
*.iopin INP
*.iopin INN
*.iopin TAIL
*.iopin D1
*.iopin D2
XMP1 D1 INN TAIL TAIL sg13_hv_pmos w=150u l=2u ng=10 m=1
XMP2 D2 INP TAIL TAIL sg13_hv_pmos w=150u l=2u ng=10 m=1
XM3 D1 D1 VSS VSS sg13_hv_nmos w=140u l=8u ng=10 m=1
XM4 D2 D1 VSS VSS sg13_hv_nmos w=140u l=8u ng=10 m=1
XMDP TAIL TAIL TAIL TAIL sg13_hv_pmos w=30u l=2u ng=2 m=1
XMDM VSS VSS VSS VSS sg13_hv_nmos w=56u l=8u ng=4 m=1
CWD1 D1 VSS 15f m=1
CWD2 D2 VSS 15f m=1
CWT TAIL VSS 15f m=1
**.ends
.end
