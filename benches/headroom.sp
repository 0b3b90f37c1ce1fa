* Saturation margins of the input stage
.include $ROOT/spice/ibastil.spice
.include $ROOT/benches/op_rig.inc
.param acin=0

xdut VDD 0 INP OUT OUT IBIAS EN ibastil
.include $ROOT/benches/core_probes.inc

.control
set num_threads=1
op
.include $ROOT/benches/alive.inc
if alive = 0
  echo "no figure: the amplifier is not alive at its operating point"
  quit 1
end

* Margin of each input-stage device
let margin_mf1_mv = (@n.xprobe_mf1.nsg13_hv_nmos[vds] - @n.xprobe_mf1.nsg13_hv_nmos[vdss]) * 1000
let margin_mf2_mv = (@n.xprobe_mf2.nsg13_hv_nmos[vds] - @n.xprobe_mf2.nsg13_hv_nmos[vdss]) * 1000
let margin_ms1_mv = (@n.xprobe_ms1.nsg13_hv_nmos[vds] - @n.xprobe_ms1.nsg13_hv_nmos[vdss]) * 1000
let margin_ms2_mv = (@n.xprobe_ms2.nsg13_hv_nmos[vds] - @n.xprobe_ms2.nsg13_hv_nmos[vdss]) * 1000
let margin_mp1_mv = (@n.xprobe_mp1.nsg13_hv_pmos[vds] - @n.xprobe_mp1.nsg13_hv_pmos[vdss]) * 1000
let margin_mp2_mv = (@n.xprobe_mp2.nsg13_hv_pmos[vds] - @n.xprobe_mp2.nsg13_hv_pmos[vdss]) * 1000
let margin_m3_mv = (@n.xprobe_m3.nsg13_hv_nmos[vds] - @n.xprobe_m3.nsg13_hv_nmos[vdss]) * 1000
let margin_m4_mv = (@n.xprobe_m4.nsg13_hv_nmos[vds] - @n.xprobe_m4.nsg13_hv_nmos[vdss]) * 1000
let margin_mt_mv = (@n.xprobe_mt.nsg13_hv_pmos[vds] - @n.xprobe_mt.nsg13_hv_pmos[vdss]) * 1000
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
let vov_p_mv = (@n.xprobe_mp2.nsg13_hv_pmos[vgs] - @n.xprobe_mp2.nsg13_hv_pmos[vth]) * 1000
let linear_range_mv = sqrt(2) * vov_p_mv
print vov_p_mv linear_range_mv
.endc
.end
