* Live-bias gate of an operating point
* Sinks 40 to 160 uA and tail 120 to 300 uA cover every corner of a live
* amplifier and reject a reference stuck at leakage. The sinks and the tail are
* read from their copies in core_probes.inc.
let sink1 = @n.xprobe_ms1.nsg13_hv_nmos[ids]
let sink2 = @n.xprobe_ms2.nsg13_hv_nmos[ids]
let tail = @n.xprobe_mt.nsg13_hv_pmos[ids]
let alive = 1
if sink1 < 40e-6 | sink1 > 160e-6 | sink2 < 40e-6 | sink2 > 160e-6
  let alive = 0
end
if abs(tail) < 120e-6 | abs(tail) > 300e-6
  let alive = 0
end
if abs(v(out) - v(inp)) > 0.05
  let alive = 0
end
