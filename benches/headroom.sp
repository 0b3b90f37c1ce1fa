* Saturation margins of the input stage
.include $ROOT/spice/ibastil.spice
.include $ROOT/benches/op_rig.inc
.param acin=0

xdut VDD 0 INP OUT OUT IBIAS EN ibastil

.control
set num_threads=1
op
.include $ROOT/benches/alive.inc
if alive = 0
  echo "no figure: the amplifier is not alive at its operating point"
  quit 1
end

* Margin of each input-stage device
let margin_mf1_mv = (@n.xdut.xcore.xmf1.nsg13_hv_nmos[vds] - @n.xdut.xcore.xmf1.nsg13_hv_nmos[vdss]) * 1000
let margin_mf2_mv = (@n.xdut.xcore.xmf2.nsg13_hv_nmos[vds] - @n.xdut.xcore.xmf2.nsg13_hv_nmos[vdss]) * 1000
let margin_ms1_mv = (@n.xdut.xcore.xms1.nsg13_hv_nmos[vds] - @n.xdut.xcore.xms1.nsg13_hv_nmos[vdss]) * 1000
let margin_ms2_mv = (@n.xdut.xcore.xms2.nsg13_hv_nmos[vds] - @n.xdut.xcore.xms2.nsg13_hv_nmos[vdss]) * 1000
let margin_mp1_mv = (@n.xdut.xcore.xmp1.nsg13_hv_pmos[vds] - @n.xdut.xcore.xmp1.nsg13_hv_pmos[vdss]) * 1000
let margin_mp2_mv = (@n.xdut.xcore.xmp2.nsg13_hv_pmos[vds] - @n.xdut.xcore.xmp2.nsg13_hv_pmos[vdss]) * 1000
let margin_m3_mv = (@n.xdut.xcore.xm3.nsg13_hv_nmos[vds] - @n.xdut.xcore.xm3.nsg13_hv_nmos[vdss]) * 1000
let margin_m4_mv = (@n.xdut.xcore.xm4.nsg13_hv_nmos[vds] - @n.xdut.xcore.xm4.nsg13_hv_nmos[vdss]) * 1000
let margin_mt_mv = (@n.xdut.xtail.xmt.nsg13_hv_pmos[vds] - @n.xdut.xtail.xmt.nsg13_hv_pmos[vdss]) * 1000
print margin_mf1_mv margin_mf2_mv margin_ms1_mv margin_ms2_mv margin_mp1_mv margin_mp2_mv margin_m3_mv margin_m4_mv margin_mt_mv

* Least margin
let sat_margin_mv = margin_mf1_mv
foreach name margin_mf2_mv margin_ms1_mv margin_ms2_mv margin_mp1_mv margin_mp2_mv margin_m3_mv margin_m4_mv margin_mt_mv
  if $name < sat_margin_mv
    let sat_margin_mv = $name
  end
end
print sat_margin_mv

* Pair overdrive and its linear range
let vov_p_mv = (@n.xdut.xcore.xmp2.nsg13_hv_pmos[vgs] - @n.xdut.xcore.xmp2.nsg13_hv_pmos[vth]) * 1000
let linear_range_mv = sqrt(2) * vov_p_mv
print vov_p_mv linear_range_mv
.endc
.end
