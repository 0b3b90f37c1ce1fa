* model test kit, mismatch draws
.param sg13g2_hv_nmos_delvto_mm = 0.01
.param sg13g2_hv_nmos_factuo_mm = 0.002
.param sg13g2_hv_nmos_dw_mm = 0
.param sg13g2_hv_nmos_dl_mm = 0
.param sg13g2_hv_pmos_delvto_mm = 0.01
.param sg13g2_hv_pmos_factuo_mm = 0.002
.param sg13g2_hv_pmos_dw_mm = 0
.param sg13g2_hv_pmos_dl_mm = 0
