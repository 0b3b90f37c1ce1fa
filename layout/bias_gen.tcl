# bias_gen layout

source [file join [file dirname [info script]] common.tcl]

# Set the row device sizes (w is per device or unit, the total over its fingers, um)
# MCNS and MCPB, 4 pF each
set hold_n   {w 100 l 10 nf 10}
set hold_p   {w 100 l 10 nf 10}
# MN1 and each MN2 unit, one finger as wide as those of the sinks that NS drives
set beta_n   {w 25 l 2 nf 1}
# MN5 and each MN6 unit
set input_n  {w 20 l 2 nf 2}
# MP3 and MP4, one finger per group for A B B A
set beta_p   {w 10 l 2 nf 2}
# MP7, one finger as wide as those of MT and M7
set mirror_p {w 10 l 1 nf 1}

# Set the passives. R2 is folded into equal units in series, an even count so that
# both of its ends come out at the top. C1 is four equal units of 29 um square.
set r1_size {w 2 l 58}
set r2_size {w 1 l 38.5 units 10}
set c1_side 29.0

# Set the spacings
set row_gap 3.0
set type_gap 3.8
set small_gap 0.5

# Place the Metal3 trunks
set trunk_x {VSS 0 NS -2.5 pgate 2.5 PB -5 VDD 5 IBIAS 7.5 mirror_gate -7.5 res_top 10}
set trunk_half {VSS 0.75 VDD 0.75}

# Metal3 stubs drawn so far, as {x y1 y2 net}, for the clearance check at the end
set stubs_drawn {}

# Draw a Metal3 stub and record it
proc stub {net x y1 y2} {
    global stubs_drawn
    draw metal3 [expr {$x - 0.5}] $y1 [expr {$x + 0.5}] $y2
    lappend stubs_drawn [list $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}] $net]
}

# Step from Metal2 at x, y up to Metal3, with a pad on both metals
proc riser {x y} {
    draw metal2 [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
    draw via2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# Extend a row's straps and gate straps sideways to reach trunks beyond its ends
proc widen {row reach} {
    dict for {net spans} [dict get $row spans] {
        foreach span $spans {
            draw metal2 -$reach [lindex $span 0] $reach [lindex $span 1]
        }
    }
    dict for {side py} [dict get $row gates] {
        draw metal2 -$reach [expr {$py - 0.15}] $reach [expr {$py + 0.15}]
    }
}

# Place one single-finger device with its guard ring, its far edge at y_far, and take
# drain, gate and source out on Metal3 stubs toward the channel (exit 1 up, -1 down).
# Drain and source leave on Metal2 from the diffusion stripes and jog outward, the gate
# leaves from its pad on the channel side, optionally offset along a long gate.
# Returns the device's x extent and the stub ends on the channel side.
proc small_fet {name kind w l x y_far exit nets {gate_offset 0}} {
    lassign $nets drain gate source
    set pitch [expr {$l + 0.38}]
    set width [expr {$l + 1.4}]
    set height [expr {$w + 1.18}]
    set x1 [on_grid [expr {$x - $width / 2.0}]]
    set y1 [expr {$exit > 0 ? $y_far : $y_far - $height}]
    box values $x1 $y1 $x1 $y1
    magic::gencell sg13g2::sg13_hv_$kind $name w $w l $l nf 1 guard 1 viasrc 0 viadrn 0 viagate 0
    select cell $name
    lassign [instance list abutment] a1 b1 a2 b2
    if {abs($a2 - $a1 - $width) > 0.006 || abs($b2 - $b1 - $height) > 0.006} {
        error "$name is not the size planned"
    }
    select clear
    set cx [expr {($a1 + $a2) / 2.0}]
    set cy [expr {($b1 + $b2) / 2.0}]
    set jog [expr {$cy + $exit * ($height / 2.0 + 0.8)}]
    set rise [expr {$jog + $exit * 1.0}]
    set end [expr {$exit > 0 ? $jog + 1.4 : $jog - 1.4}]

    # Drain and source
    foreach net [list $drain $source] sign {-1 1} {
        set xd [expr {$cx + $sign * $pitch / 2.0}]
        set xs [expr {$xd + $sign * 0.86}]
        draw via1 [expr {$xd - 0.1}] [expr {$cy - 0.1}] [expr {$xd + 0.1}] [expr {$cy + 0.1}]
        draw metal2 [expr {$xd - 0.1}] [expr {$cy - $exit * 0.15}] [expr {$xd + 0.1}] [expr {$jog + $exit * 0.15}]
        draw metal2 $xd [expr {$jog - 0.15}] $xs [expr {$jog + 0.15}]
        riser $xs $jog
        lappend ends [list $net $xs [expr {$jog - $exit * 0.35}]]
    }

    # Gate, both pads widened to the Metal1 area rule
    set gx [expr {$cx + $gate_offset}]
    set py [expr {$cy + $exit * ($w / 2.0 + 0.22)}]
    foreach side {1 -1} {
        set pad [expr {$cy + $side * ($w / 2.0 + 0.22)}]
        draw metal1 [expr {$gx - 0.23}] [expr {$pad - 0.105}] [expr {$gx + 0.23}] [expr {$pad + 0.105}]
    }
    draw via1 [expr {$gx - 0.1}] [expr {$py - 0.1}] [expr {$gx + 0.1}] [expr {$py + 0.1}]
    draw metal2 [expr {$gx - 0.1}] [expr {$py - $exit * 0.15}] [expr {$gx + 0.1}] $rise
    riser $gx $rise
    lappend ends [list $gate $gx [expr {$rise - $exit * 0.35}]]
    return [dict create left [expr {$cx - $pitch / 2.0 - 1.36}] right [expr {$cx + $pitch / 2.0 + 1.36}] \
        ends $ends]
}

# Place a row of small devices side by side from x outward (direction 1 right, -1 left),
# join their guard rings on the far side with Metal1 and take the rings out on one more
# stub at the outer end. Each entry is {name kind w l drain gate source ?gate_offset?}.
proc small_row {devices x y_far exit direction ring_net} {
    global small_gap
    set ends {}
    set edge $x
    foreach device $devices {
        lassign $device name kind w l drain gate source offset
        if {$offset eq ""} {set offset 0}
        set half [expr {($l + 3.1) / 2.0}]
        set cx [expr {$edge + $direction * $half}]
        set placed [small_fet $name $kind $w $l $cx $y_far $exit [list $drain $gate $source] $offset]
        set ends [concat $ends [dict get $placed ends]]
        set edge [expr {$cx + $direction * ($half + $small_gap)}]
    }
    set xb [expr {$edge + $direction * 0.5}]
    draw metal1 [expr {min($x, $xb) - 0.35}] [expr {$y_far - 0.08}] [expr {max($x, $xb) + 0.35}] [expr {$y_far + 0.08}]
    draw metal1 [expr {$xb - 0.35}] [expr {$y_far - 0.35}] [expr {$xb + 0.35}] [expr {$y_far + 0.35}]
    draw via1 [expr {$xb - 0.25}] [expr {$y_far - 0.25}] [expr {$xb + 0.25}] [expr {$y_far + 0.25}]
    set yr [expr {$y_far + $exit * 0.9}]
    draw metal2 [expr {$xb - 0.35}] [expr {$y_far - $exit * 0.35}] [expr {$xb + 0.35}] [expr {$yr + $exit * 0.35}]
    riser $xb $yr
    lappend ends [list $ring_net $xb [expr {$yr - $exit * 0.35}]]
    return $ends
}

# Run each stub end to its bar. Bars are Metal4, stubs Metal3.
proc to_bars {ends bars} {
    foreach item $ends {
        lassign $item net x y
        set bar_y [dict get $bars $net]
        set far [expr {$bar_y > $y ? $bar_y + 0.7 : $bar_y - 0.7}]
        stub $net $x $y $far
        draw via3 [expr {$x - 0.5}] [expr {$bar_y - 0.6}] [expr {$x + 0.5}] [expr {$bar_y + 0.6}]
    }
}

# Draw one Metal4 bar a net, upward from y
proc draw_bars {order y reach} {
    global bar_pitch
    set bars {}
    foreach net $order {
        dict set bars $net $y
        draw metal4 -$reach [expr {$y - 0.7}] $reach [expr {$y + 0.7}]
        set y [expr {$y + $bar_pitch}]
    }
    return $bars
}

# Step from a Metal1 point up to a Metal3 stub end at y + 0.9, Via1 and Via2 apart
proc ring_riser {x y} {
    draw metal1 [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
    draw via1 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    draw metal2 [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 1.25}]
    riser $x [expr {$y + 0.9}]
    return [expr {$y + 0.55}]
}

# Place an rppd of equal units in series, its top edge at y_top and left edge at x.
# Joints alternate between the bottom and the top heads, so an even count ends at the
# top. Returns the stub ends of its two terminals and of its guard ring, and its
# polysilicon outline, which EXTBlock must cover.
proc resistor {name w l units x y_top first last ring_net} {
    set width [expr {1.12 + $units * $w + ($units - 1) * 0.48}]
    set height [expr {$l + 1.98}]
    set y [expr {$y_top - $height}]
    box values [on_grid $x] [on_grid $y] [on_grid $x] [on_grid $y]
    magic::gencell sg13g2::rppd $name w $w l $l nx $units bar 0 guard 1
    select cell $name
    lassign [instance list abutment] a1 b1 a2 b2
    select clear
    if {abs($a2 - $a1 - $width) > 0.006 || abs($b2 - $b1 - $height) > 0.006} {
        error "$name is not the size planned"
    }
    set heads {}
    for {set unit 0} {$unit < $units} {incr unit} {
        lappend heads [expr {$a1 + 0.56 + $w / 2.0 + $unit * ($w + 0.48)}]
    }
    set low [expr {$b1 + 0.75}]
    set high [expr {$b2 - 0.75}]

    # Join the units
    for {set unit 0} {$unit < $units - 1} {incr unit} {
        set yj [expr {$unit % 2 ? $high : $low}]
        draw metal2 [lindex $heads $unit] [expr {$yj - 0.185}] [lindex $heads [expr {$unit + 1}]] [expr {$yj + 0.185}]
    }

    # Take the ends up from the top heads, and an odd count's last end down to the ring
    set ends {}
    foreach unit [list 0 [expr {$units - 1}]] net [list $first $last] at [list top [expr {$units % 2 ? "bottom" : "top"}]] {
        set hx [lindex $heads $unit]
        if {$at eq "top"} {
            draw via2 [expr {$hx - 0.1}] [expr {$high - 0.1}] [expr {$hx + 0.1}] [expr {$high + 0.1}]
            lappend ends [list $net $hx [expr {$high - 0.3}]]
        } else {
            draw metal2 [expr {$hx - 0.25}] [expr {$b1 - 0.15}] [expr {$hx + 0.25}] $low
            draw via1 [expr {$hx - 0.1}] [expr {$b1 - 0.1}] [expr {$hx + 0.1}] [expr {$b1 + 0.1}]
            draw metal1 [expr {$hx - 0.25}] [expr {$b1 - 0.15}] [expr {$hx + 0.25}] [expr {$b1 + 0.15}]
        }
    }

    # Tie the guard ring at its top left corner
    set xr [expr {$a1 - 0.2}]
    lappend ends [list $ring_net $xr [ring_riser $xr $b2]]
    return [list $ends [list [expr {$a1 + 0.38}] [expr {$b1 + 0.38}] [expr {$a2 - 0.38}] [expr {$b2 - 0.38}]]]
}

# Start the cell
start_cell bias_gen

# Draw C1 at the bottom, centred on x = 0 with its top edge at y = 0
set c1_pitch [expr {$c1_side + 1.2 + $cap_gap}]
set c1 [mim_array c1 $c1_side 2 2 [expr {$cap_gap / 2.0 - $c1_pitch}] [expr {$cap_gap - 2.0 * $c1_pitch}]]

# Take both plates of each column up to Metal3 stubs, the top plate on the inner side
set passive_ends {}
set cy [lindex [dict get $c1 rows] end]
foreach cx [dict get $c1 columns] {
    set xt [expr {$cx < 0 ? $cx + 3 : $cx - 3}]
    set xb [expr {$cx < 0 ? $cx - 3 : $cx + 3}]
    draw metal6 [expr {$xt - 1.3}] $cy [expr {$xt + 1.3}] 4.0
    draw via5 [expr {$xt - 0.8}] 2.2 [expr {$xt + 0.8}] 3.4
    draw metal5 [expr {$xt - 0.8}] 2.2 [expr {$xt + 0.8}] 6.0
    draw metal5 [expr {$xb - 0.8}] $cy [expr {$xb + 0.8}] 6.0
    foreach x [list $xt $xb] net {mirror_gate VSS} {
        draw via4 [expr {$x - 0.8}] 4.4 [expr {$x + 0.8}] 5.8
        draw metal4 [expr {$x - 0.8}] 4.4 [expr {$x + 0.8}] 8.0
        draw via3 [expr {$x - 0.8}] 6.4 [expr {$x + 0.8}] 7.8
        lappend passive_ends [list $net $x 6.4]
    }
}

# Place R2 left of C1 and R1 right of it, their stubs also leaving upward
set x [expr {-$c1_pitch - 4.0 - (1.12 + 10 * 1.48)}]
lassign [resistor r2 [dict get $r2_size w] [dict get $r2_size l] [dict get $r2_size units] $x -1.0 \
    IBIAS mirror_gate VSS] ends r2_poly
set passive_ends [concat $passive_ends $ends]
lassign [resistor r1 [dict get $r1_size w] [dict get $r1_size l] 1 [expr {$c1_pitch + 4.0}] -1.0 \
    res_top VSS VSS] ends r1_poly
set passive_ends [concat $passive_ends $ends]

# Draw the bottom bars and run the passive stubs to them
set low_bars [draw_bars {VSS mirror_gate IBIAS res_top} 10.0 58.0]
to_bars $passive_ends $low_bars
set y [expr {[dict get $low_bars res_top] + 0.7 + $row_gap}]

# Draw MCNS, gate on top
set hold_ns [fet_row mcns nmos $hold_n {{A 10}} 0 $y {A {D VSS S VSS G NS gate top}} {VSS} VSS]

# Draw MN1 and the four MN2 units in common centroid, B B A B B with a dummy at each end
set y [expr {[dict get $hold_ns top] + $row_gap}]
set beta [fet_row beta nmos $beta_n [groups_of {{dummy 1} {B full} {B full} {A full} {B full} {B full} {dummy 1}} $beta_n] \
    0 $y {A {D NS S VSS G NS gate top} B {D pgate S res_top G NS gate top}} {NS VSS res_top pgate} VSS]

# Draw MN5 between MN6a and MN6b
set y [expr {[dict get $beta top] + $row_gap}]
set input [fet_row input nmos $input_n [groups_of {{dummy 1} {B full} {A full} {B full} {dummy 1}} $input_n] \
    0 $y {A {D IBIAS S VSS G IBIAS gate top} B {D PB S VSS G mirror_gate gate bottom}} {IBIAS VSS PB} VSS]

# Draw MP4 and MP3 interdigitated, A B B A
set y [expr {[dict get $input top] + $type_gap}]
set beta_pair [fet_row beta_p pmos $beta_p [groups_of {{dummy 1} {A half} {B half} {B half} {A half} {dummy 1}} $beta_p] \
    0 $y {A {D pgate S VDD G pgate gate top} B {D NS S VDD G pgate gate top}} {pgate VDD NS} VDD]
widen $beta_pair 11.5

# Draw MP7
set y [expr {[dict get $beta_pair top] + $row_gap}]
set mirror [fet_row mirror_p pmos $mirror_p {{dummy 1} {A 1} {dummy 1}} \
    0 $y {A {D PB S VDD G PB gate top}} {PB VDD} VDD]
widen $mirror 11.5

# Draw MCPB, gate on top
set y [expr {[dict get $mirror top] + $row_gap}]
set hold_pb [fet_row mcpb pmos $hold_p {{A 10}} 0 $y {A {D VDD S VDD G PB gate top}} {VDD} VDD]

# Draw the enable and start-up devices beside the trunks, NMOS on the left and PMOS on
# the right, stubs leaving upward into the top channel. Each entry is name, kind, w, l,
# drain, gate and source.
set y [expr {[dict get $hold_pb top] + $type_gap}]
set small_n {
    {mn13 nmos 2 0.5 mirror_gate ENB VSS}
    {mn12 nmos 2 0.5 NS ENB VSS}
    {mns4 nmos 1 1 pgate start NS}
    {mns2 nmos 5 2 start NS VSS}
    {mns3 nmos 1 0.5 start ENB VSS}
    {mn9 nmos 1 0.5 en_buf ENB VSS}
    {mn8 nmos 2 0.5 ENB EN VSS}
}
set small_p {
    {mp10 pmos 2 0.5 PB en_buf VDD}
    {mp11 pmos 2 0.5 pgate en_buf VDD}
    {mp9 pmos 2 0.5 en_buf ENB VDD}
    {mp8 pmos 4 0.5 ENB EN VDD}
    {mps0 pmos 0.5 0.5 start ENB pull_2}
}
set top_ends [concat [small_row $small_n -13.0 $y 1 -1 VSS] [small_row $small_p 13.0 $y 1 1 VDD]]

# Draw the top bars above the tallest device's stubs
set y_bars [expr {$y + 5.0 + 1.18 + 2.15 + 1.5}]
set order {NS pgate PB mirror_gate ENB EN en_buf start VDD pull_2 pull_1 VSS}
set top_bars [draw_bars $order $y_bars 58.0]

# Draw the long start-up pull-ups above the bars, stubs leaving downward. MPS1 sits
# 4 um right of MPS2, so that its stubs pass beside those of MPS2, and both gates
# leave on the right, away from the ENB and VSS stubs below the bars.
set y [expr {[dict get $top_bars VSS] + 0.7 + 2.15 + 0.6 + 1.68}]
set long_ends [small_row {{mps2 pmos 0.5 100 pull_2 VSS pull_1 20}} -51.55 $y -1 1 VDD]
set y [expr {$y + 2.15 + 1.0 + 1.68}]
set long_ends [concat $long_ends [small_row {{mps1 pmos 0.5 100 pull_1 VSS VDD 20}} -47.55 $y -1 1 VDD]]
to_bars [concat $top_ends $long_ends] $top_bars

# Connect the rows to the trunks
foreach row [list $hold_ns $beta $input] {strap_tap $row VSS}
foreach row [list $beta_pair $mirror $hold_pb] {strap_tap $row VDD}
strap_tap $beta NS
strap_tap $beta_pair NS
strap_tap $beta pgate
strap_tap $beta_pair pgate
strap_tap $beta res_top
strap_tap $input IBIAS
strap_tap $input PB
strap_tap $mirror PB
gate_tap $hold_ns top NS
gate_tap $beta top NS
gate_tap $input top IBIAS
gate_tap $input bottom mirror_gate
gate_tap $beta_pair top pgate
gate_tap $mirror top PB
gate_tap $hold_pb top PB

# Draw the trunks from the bottom bars or their lowest tap to the top bars or their highest
set bottom_of [dict create NS [dict get $hold_ns top] pgate [dict get $beta bottom] \
    PB [dict get $input bottom] VDD [dict get $beta_pair bottom]]
foreach net {VSS NS pgate PB VDD IBIAS mirror_gate res_top} {
    set x [dict get $trunk_x $net]
    if {[dict exists $low_bars $net]} {
        set y1 [bar_tap [dict create bars $low_bars] $net $x]
    } else {
        set y1 [dict get $bottom_of $net]
    }
    if {[dict exists $top_bars $net]} {
        set y2 [bar_tap [dict create bars $top_bars] $net $x]
    } elseif {$net eq "IBIAS"} {
        set y2 [expr {[dict get $input top] + 1.6}]
    } else {
        set y2 [dict get $beta top]
    }
    trunk $net $x $y1 $y2
}

# Check that no two stubs of different nets pass closer than the Metal3 space
foreach a $stubs_drawn {
    foreach b $stubs_drawn {
        if {$a eq $b} continue
        lassign $a xa ya1 ya2 na
        lassign $b xb yb1 yb2 nb
        if {$ya1 < $yb2 && $yb1 < $ya2 && abs($xa - $xb) < 1.21 && $na ne $nb} {
            error "stubs of $na at x $xa and $nb at x $xb clash"
        }
    }
}

# Label the ports on the trunks and bars, and the inner nets
set y [expr {[dict get $input top] + 1.0}]
foreach net {VSS NS PB IBIAS} {
    set x [dict get $trunk_x $net]
    set half [half_width $net]
    pin $net metal3 [expr {$x - $half}] [expr {$y - 0.5}] [expr {$x + $half}] [expr {$y + 0.5}]
}
set y [expr {[dict get $mirror top] + 2.5}]
set x [dict get $trunk_x VDD]
pin VDD metal3 [expr {$x - 0.75}] [expr {$y - 0.5}] [expr {$x + 0.75}] [expr {$y + 0.5}]
foreach net {EN ENB} {
    set bar_y [dict get $top_bars $net]
    pin $net metal4 -57.0 [expr {$bar_y - 0.5}] -56.0 [expr {$bar_y + 0.5}]
}
foreach net {pgate en_buf start pull_1 pull_2} {
    set bar_y [dict get $top_bars $net]
    box values 56.0 [expr {$bar_y - 0.5}] 57.0 [expr {$bar_y + 0.5}]
    label $net c metal4
}
foreach net {res_top mirror_gate} {
    set x [dict get $trunk_x $net]
    set y [expr {[dict get $hold_ns top] + 1.5}]
    box values [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    label $net c metal3
}

# Cover the resistors with EXTBlock
extblock [list $r1_poly $r2_poly]

# Report the MIM area
puts [format "mim area_um2 = %.0f" $mim_area]

# Report the size and write the cell
finish_cell bias_gen
quit -noprompt
