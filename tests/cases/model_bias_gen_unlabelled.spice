** hand-made bias generator for the model bench's tests
**.subckt bias_gen VDD VSS IBIAS EN PB NS ENB
XMP7 PB PB VDD VDD sg13_hv_pmos w=10u l=1u ng=1 m=1
XMN6a PB mirror_gate VSS VSS sg13_hv_nmos w=20u l=2u ng=1 m=1
XMN6b PB mirror_gate VSS VSS sg13_hv_nmos w=20u l=2u ng=1 m=1
XMP4 pgate pgate VDD VDD sg13_hv_pmos w=10u l=2u ng=1 m=1
XMP3 NS pgate VDD VDD sg13_hv_pmos w=10u l=2u ng=1 m=1
XMN1 NS NS VSS VSS sg13_hv_nmos w=25u l=2u ng=1 m=1
XMN2a pgate NS res_mid VSS sg13_hv_nmos w=25u l=2u ng=1 m=1
XMN2b pgate NS res_top VSS sg13_hv_nmos w=25u l=2u ng=1 m=1
XMN2c pgate NS res_top VSS sg13_hv_nmos w=25u l=2u ng=1 m=1
XMN2d pgate NS res_top VSS sg13_hv_nmos w=25u l=2u ng=1 m=1
XMN5 IBIAS IBIAS VSS VSS sg13_hv_nmos w=20u l=2u ng=1 m=1
XMCPB VDD PB VDD VDD sg13_hv_pmos w=100u l=10u ng=10 m=1
**.ends
.end
