.subckt sg13_hv_nmos d g s b
+ w=0.35u l=0.34u ng=1 m=1 mm_ok=1
Nsg13_hv_nmos d g s b sg13g2_hv_nmos_psp
  + w='agauss(w, sg13g2_hv_nmos_dw_mm, (mm_ok != 1 ? 0 : 1))'
  + l='agauss(l, sg13g2_hv_nmos_dl_mm, (mm_ok != 1 ? 0 : 1))'
  + nf='ng' mult='m'
  + delvto='agauss(0, sg13g2_hv_nmos_delvto_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
  + factuo='agauss(1, sg13g2_hv_nmos_factuo_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
.ends

.subckt sg13_hv_pmos d g s b
+ w=0.35u l=0.34u ng=1 m=1 mm_ok=1
Nsg13_hv_pmos d g s b sg13g2_hv_pmos_psp
  + w='agauss(w, sg13g2_hv_pmos_dw_mm, (mm_ok != 1 ? 0 : 1))'
  + l='agauss(l, sg13g2_hv_pmos_dl_mm, (mm_ok != 1 ? 0 : 1))'
  + nf='ng' mult='m'
  + delvto='agauss(0, sg13g2_hv_pmos_delvto_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
  + factuo='agauss(1, sg13g2_hv_pmos_factuo_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
.ends
