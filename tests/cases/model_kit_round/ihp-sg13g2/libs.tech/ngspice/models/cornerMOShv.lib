* model test kit, MOS corners
.LIB mos_tt_mismatch
  .param sg13g2_hv_nmos_vfbo = 1.0
  .include sg13g2_moshv_mismatch.lib
  .include sg13g2_moshv_mod_mismatch.lib
.ENDL mos_tt_mismatch
