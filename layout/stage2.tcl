# stage2 layout

source [file join [file dirname [info script]] common.tcl]

# Set the device sizes (w is the total over all fingers, um). M7 mirrors PB 17 times
# (340 uA) with the L of MT and MP7, and M6 is wide, so that D2 sits near the mirror's Vgs.
set load   {w 170 l 1 nf 17}
set driver {w 64 l 1 nf 20}
set clamp  {w 2 l 0.45}
set rz     {w 2 l 18}

# Set CC, 73 um square in the schematic, as a square array of equal units. The kit's
# generator stops at 30 um a side, so nine units of 24.335 um hold the same area.
set cc_side 3
set cc_unit 24.335

# Set the spacings
set row_gap 3.0
set cap_gap 2.0

# Place the Metal3 trunks
set trunk_x {OUT 0 D2 0}

start_cell stage2

# Draw M6 with its sources on the outer stripes, which leaves OUT the inner ones
set m6 [fet_row driver nmos $driver [groups_of {{dummy 1} {A full} {dummy 1}} $driver] 0 0 \
    {A {D VSS S OUT G D2 gate bottom}} {OUT VSS} VSS]

# Draw M7 above it
set y [expr {[dict get $m6 top] + $row_gap}]
set m7 [fet_row load pmos $load [groups_of {{dummy 1} {A full} {dummy 1}} $load] 0 $y \
    {A {D OUT S VDD G PB gate top}} {VDD OUT VDD} VDD]

# Place MCL left of M6, its ring 3.4 um clear of M6's
set m6_cy [expr {([dict get $m6 bottom] + [dict get $m6 top]) / 2.0}]
set clamp_x [on_grid [expr {[dict get $m6 left] - 4.5}]]
box values $clamp_x $m6_cy $clamp_x $m6_cy
magic::gencell sg13g2::sg13_hv_nmos clamp w [dict get $clamp w] l [dict get $clamp l] nf 1 guard 1
select cell clamp
lassign [instance list abutment] a1 b1 a2 b2
move w [on_grid [expr {($a1 + $a2) / 2.0 - $clamp_x}]]
move s [on_grid [expr {($b1 + $b2) / 2.0 - $m6_cy}]]
select clear

# Join MCL's source to its ring, and the ring to M6's dummy and ring on VSS
draw metal1 [expr {$clamp_x + 0.265}] [expr {$m6_cy - 0.3}] [expr {$clamp_x + 1.005}] [expr {$m6_cy + 0.3}]
draw metal1 [expr {$clamp_x + 0.85}] [expr {$m6_cy - 0.3}] [expr {[dict get $m6 left] + 0.3}] [expr {$m6_cy + 0.3}]

# Take MCL's gate up to ENB, as narrow as its pad until clear of the drain and source.
# The unused lower pad is lengthened to the least Metal2 area (M2.d).
set enb_y [expr {$m6_cy + 4.0}]
draw metal2 [expr {$clamp_x - 0.115}] [expr {$m6_cy + 1.075}] [expr {$clamp_x + 0.115}] [expr {$m6_cy + 1.6}]
draw metal2 [expr {$clamp_x - 0.2}] [expr {$m6_cy + 1.4}] [expr {$clamp_x + 0.2}] $enb_y
draw metal2 [expr {$clamp_x - 0.115}] [expr {$m6_cy - 1.8}] [expr {$clamp_x + 0.115}] [expr {$m6_cy - 1.075}]

# Run D2 under M6, from MCL's drain to CC's top plate
set d2_y [expr {[dict get $m6 bottom] - 0.9}]
set d2_x [expr {$clamp_x - 2.5}]
draw metal2 $d2_x [expr {$m6_cy - 0.3}] [expr {$clamp_x - 0.315}] [expr {$m6_cy + 0.3}]
draw metal2 [expr {$d2_x - 0.3}] [expr {$d2_y - 0.5}] [expr {$d2_x + 0.3}] [expr {$m6_cy + 0.3}]
draw via2 [expr {$d2_x - 0.2}] [expr {$d2_y - 0.4}] [expr {$d2_x + 0.2}] [expr {$d2_y + 0.2}]
gate_tap $m6 bottom D2

# Place RZ right of the rows, upright and straight. bar 0 keeps its end contacts within
# CntB.h1. Poly on field oxide has no junction to tie, so the generator's ring is left out.
set rows_right [expr {max([dict get $m6 right], [dict get $m7 right])}]
set rz_x [on_grid [expr {$rows_right + 4.0}]]
set rz_l [dict get $rz l]
set cap_bottom [expr {$d2_y + 7.1}]
set rz_y [on_grid [expr {$cap_bottom + 3.0 + $rz_l / 2.0 + 1.15}]]
box values $rz_x $rz_y $rz_x $rz_y
magic::gencell sg13g2::rppd rz w [dict get $rz w] l $rz_l bar 0 guard 0
select cell rz
lassign [instance list abutment] a1 b1 a2 b2
move w [on_grid [expr {($a1 + $a2) / 2.0 - $rz_x}]]
move s [on_grid [expr {($b1 + $b2) / 2.0 - $rz_y}]]
select clear

# Cover RZ's poly with EXTBlock, 0.18 um past the poly on every side (Rppd.d)
set half_x [expr {[dict get $rz w] / 2.0 + 0.18}]
set half_y [expr {$rz_l / 2.0 + 0.43 + 0.18}]
extblock [list [list [expr {$rz_x - $half_x}] [expr {$rz_y - $half_y}] [expr {$rz_x + $half_x}] \
    [expr {$rz_y + $half_y}]]]

# Draw a Metal2 pad on each end contact of RZ, with Via2 beyond the contact
foreach sign {1 -1} {
    set inner [expr {$rz_y + $sign * ($rz_l / 2.0 + 0.055)}]
    set outer [expr {$rz_y + $sign * ($rz_l / 2.0 + 1.6)}]
    draw metal2 [expr {$rz_x - 0.93}] $inner [expr {$rz_x + 0.93}] $outer
    draw via2 [expr {$rz_x - 0.6}] [expr {$rz_y + $sign * ($rz_l / 2.0 + 0.8)}] \
        [expr {$rz_x + 0.6}] [expr {$rz_y + $sign * ($rz_l / 2.0 + 1.5)}]
    draw metal3 [expr {$rz_x - 0.93}] [expr {$rz_y + $sign * ($rz_l / 2.0 + 0.7)}] \
        [expr {$rz_x + 0.93}] $outer
}
set out_y [expr {$rz_y + $rz_l / 2.0 + 1.15}]
set cz_y [expr {$rz_y - $rz_l / 2.0 - 1.15}]

# Connect OUT from both rows up to RZ's top end
strap_tap $m6 OUT
strap_tap $m7 OUT
lassign [lindex [dict get $m6 spans OUT] 0] y1 y2
trunk OUT [dict get $trunk_x OUT] $y2 $out_y
draw metal3 [dict get $trunk_x OUT] [expr {$out_y - 0.45}] $rz_x [expr {$out_y + 0.45}]

# Place the CC units right of RZ
set cap_left [on_grid [expr {$rz_x + 6.0}]]
set cc [mim_array cc $cc_unit $cc_side $cc_side $cap_left $cap_bottom]
set x0 [lindex [dict get $cc columns] 0]
set y0 [lindex [dict get $cc rows] 0]

# Take the top plate (D2) down from the corner unit to the D2 run
set xt $x0
draw metal6 [expr {$xt - 1.3}] $y0 [expr {$xt + 1.3}] [expr {$cap_bottom - 4.0}]
draw via5 [expr {$xt - 0.8}] [expr {$cap_bottom - 3.4}] [expr {$xt + 0.8}] [expr {$cap_bottom - 2.2}]
draw metal5 [expr {$xt - 0.8}] [expr {$cap_bottom - 6.0}] [expr {$xt + 0.8}] [expr {$cap_bottom - 2.2}]
draw via4 [expr {$xt - 0.8}] [expr {$cap_bottom - 5.8}] [expr {$xt + 0.8}] [expr {$cap_bottom - 4.4}]
draw metal4 [expr {$xt - 0.8}] [expr {$cap_bottom - 8.0}] [expr {$xt + 0.8}] [expr {$cap_bottom - 4.4}]
draw via3 [expr {$xt - 0.8}] [expr {$cap_bottom - 7.8}] [expr {$xt + 0.8}] [expr {$cap_bottom - 6.4}]
draw metal3 [expr {$xt - 0.8}] [expr {$cap_bottom - 8.0}] [expr {$xt + 0.8}] [expr {$d2_y + 0.6}]
draw metal3 [expr {$d2_x - 0.3}] [expr {$d2_y - 0.6}] [expr {$xt + 0.8}] [expr {$d2_y + 0.6}]

# Take the bottom plate (CZ) out to the left on Metal5 and down to RZ's bottom end
set xb [expr {$rz_x + 2.5}]
set xv [expr {$cap_left - 1.5}]
draw metal5 [expr {$xv - 0.8}] [expr {$cz_y - 0.8}] [expr {$cap_left + 0.6}] [expr {$cz_y + 0.8}]
draw via4 [expr {$xv - 0.6}] [expr {$cz_y - 0.6}] [expr {$xv + 0.6}] [expr {$cz_y + 0.6}]
draw metal4 [expr {$xb - 0.8}] [expr {$cz_y - 0.8}] [expr {$xv + 0.8}] [expr {$cz_y + 0.8}]
draw via3 [expr {$xb - 0.6}] [expr {$cz_y - 0.35}] [expr {$xb + 0.6}] [expr {$cz_y + 0.35}]
draw metal3 [expr {$rz_x - 0.93}] [expr {$cz_y - 0.45}] [expr {$xb + 0.8}] [expr {$cz_y + 0.45}]

# Label the ports, and CZ as a plain label for probes
set x [expr {[dict get $m6 left] - 0.4}]
lassign [lindex [dict get $m6 spans VSS] 0] y1 y2
pin VSS metal2 $x $y1 [expr {$x + 1.0}] $y2
set x [expr {[dict get $m7 left] - 0.4}]
lassign [lindex [dict get $m7 spans VDD] 0] y1 y2
pin VDD metal2 $x $y1 [expr {$x + 1.0}] $y2
set y [dict get $m7 gates top]
pin PB metal2 $x [expr {$y - 0.15}] [expr {$x + 1.0}] [expr {$y + 0.15}]
pin ENB metal2 [expr {$clamp_x - 0.2}] [expr {$enb_y - 1.0}] [expr {$clamp_x + 0.2}] $enb_y
pin D2 metal3 [expr {$d2_x - 0.3}] [expr {$d2_y - 0.6}] [expr {$d2_x + 0.7}] [expr {$d2_y + 0.6}]
pin OUT metal3 [expr {$rz_x - 2.0}] [expr {$out_y - 0.45}] [expr {$rz_x - 1.0}] [expr {$out_y + 0.45}]
box values [on_grid [expr {$xb - 0.8}]] [on_grid [expr {$cz_y - 0.8}]] \
    [on_grid [expr {$xb + 0.8}]] [on_grid [expr {$cz_y + 0.8}]]
label CZ c metal4

# Report the MIM area
puts [format "mim area_um2 = %.1f" $mim_area]

finish_cell stage2
quit -noprompt
