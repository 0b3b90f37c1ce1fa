* model noise test cells
.subckt sg13_hv_nmos d g s b w=1u l=1u ng=1
r1 d s 10k
.ends
.subckt sg13_hv_pmos d g s b w=1u l=1u ng=1
r1 d s 40k
.ends
