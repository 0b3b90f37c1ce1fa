# decap layout

source [file join [file dirname [info script]] common.tcl]

# Set the fingers and rows (um). The leaf keeps the schematic's 24,000 um2 of thick-oxide
# gate, about 108 pF, in 128 fingers of 37.5 x 5 um. Each finger is one instance after
# extraction and carries the model's fixed gate resistance of about 35 Ohm, so 128 of
# them in parallel give about 0.3 Ohm. A finger no wider than 37.5 um keeps its middle
# within 20 um of the guard ring above or below it (LU.b). L = 5 um keeps the channel's
# RC far above 800 MHz.
set rows 2
set finger {w 37.5 l 5}
set fingers_per_row 64
set size [dict create w [expr {[dict get $finger w] * $fingers_per_row}] \
    l [dict get $finger l] nf $fingers_per_row]

# Set the spacings. Four source and drain straps per row keep each under 10 um wide, so
# that the 0.47 um gap to the gate strap needs only M2.e.
set row_gap 4.0
set tracks {VSS VSS VSS VSS}
set bar_height 10.0
set bar_gap 3.0

# Place the trunks, VDD and VSS alternating along the rows. A trunk every two fingers
# keeps the 0.3 um gate straps short, since each strap segment reaches only 10.75 um
# to a VDD trunk.
set trunk_half {VDD 2.0 VSS 2.0}
set trunk_pitch 10.75
set trunk_count 32

# Set the upper metals. Each trunk carries Metal4, Metal5 and a wider TopMetal1 above its
# Metal3, and the bars carry the same, so no wire narrower than the trunk runs far.
set stripe_half 2.5
set feed_half 12.0
set feed_gap 5.0
set via_inset 0.6

# Alternate two sets of vias along a strap in 2 um pieces. Magic merges a via painted on
# a via that shares its metal into a stacked type, which it writes as cuts that break
# V4.a and TV1.a, so each set holds only vias that share no metal.
proc via_run {first second x1 y1 x2 y2} {
    global via_inset
    set x1 [expr {$x1 + $via_inset}]
    set y1 [expr {$y1 + $via_inset}]
    set x2 [expr {$x2 - $via_inset}]
    set y2 [expr {$y2 - $via_inset}]
    set along [expr {$x2 - $x1 > $y2 - $y1}]
    set start [expr {$along ? $x1 : $y1}]
    set end [expr {$along ? $x2 : $y2}]
    set piece 0
    for {set a $start} {$a < $end - 0.5} {set a [expr {$a + 2.0}]} {
        set b [expr {min($a + 2.0, $end)}]
        foreach layer [expr {$piece % 2 ? $second : $first}] {
            if {$along} {
                draw $layer $a $y1 $b $y2
            } else {
                draw $layer $x1 $a $x2 $b
            }
        }
        incr piece
    }
}

start_cell decap

# Draw the rows of fingers, gates strapped on both ends, every diffusion on VSS
set placed {}
set y 0.0
for {set row 0} {$row < $rows} {incr row} {
    set drawn [fet_row decap_$row nmos $size [list [list A $fingers_per_row]] 0 $y \
        {A {D VSS S VSS G VDD gate both}} $tracks VSS]
    lappend placed $drawn
    set y [expr {[dict get $drawn top] + $row_gap}]
}
set first [lindex $placed 0]
set last [lindex $placed end]

# Find the extent of the gate spurs, which gate_tap runs 1.45 um past each ring
set low [expr {[dict get $first bottom] - 1.45}]
set high [expr {[dict get $last top] + 1.45}]
set left [expr {[dict get $first left] - 0.4}]
set right [expr {[dict get $first right] + 0.4}]

# Draw the supply bars, VSS below the rows and VDD above, on Metal4 to TopMetal1
set vss_bar [list [expr {$low - $bar_gap - $bar_height}] [expr {$low - $bar_gap}]]
set vdd_bar [list [expr {$high + $bar_gap}] [expr {$high + $bar_gap + $bar_height}]]
foreach bar [list $vss_bar $vdd_bar] {
    lassign $bar b1 b2
    foreach layer {metal4 metal5 metal6} {
        draw $layer $left $b1 $right $b2
    }
}

# Connect the trunks
for {set index 0} {$index < $trunk_count} {incr index} {
    set x [on_grid [expr {($index - ($trunk_count - 1) / 2.0) * $trunk_pitch}]]
    set net [expr {$index % 2 ? "VDD" : "VSS"}]
    dict set trunk_x $net $x
    if {$net eq "VSS"} {
        foreach drawn $placed {strap_tap $drawn VSS}
        set y1 [lindex $vss_bar 0]
        set y2 [dict get $last top]
    } else {
        foreach drawn $placed {
            gate_tap $drawn bottom VDD
            gate_tap $drawn top VDD
        }
        set y1 $low
        set y2 [lindex $vdd_bar 1]
    }
    trunk $net $x [expr {$y1 + 0.7}] [expr {$y2 - 0.7}]

    # Stack the upper metals on the trunk along its whole length. The vias stop at the
    # bar, whose own vias join the same metals there.
    set half [half_width $net]
    draw metal4 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    draw metal5 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    draw metal6 [expr {$x - $stripe_half}] $y1 [expr {$x + $stripe_half}] $y2
    set upper [expr {$net eq "VDD" && abs($x) + $stripe_half < $feed_half ? "via6" : ""}]
    set y1 [expr {$net eq "VSS" ? [lindex $vss_bar 1] : $y1}]
    set y2 [expr {$net eq "VDD" ? [lindex $vdd_bar 0] : $y2}]
    via_run {via3 via5} [list via4 {*}$upper] [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Cover the VDD bar with TopMetal2 and run a TopMetal2 feed from it down the middle to
# the supply edge below the VSS bar, where the macro meets both ports. The feed drops
# onto every VDD stripe it crosses.
lassign $vss_bar vss_b1 vss_b2
lassign $vdd_bar vdd_b1 vdd_b2
draw metal7 $left $vdd_b1 $right $vdd_b2
via_run {via4 via6} via5 $left $vdd_b1 $right $vdd_b2
draw metal7 -$feed_half $vss_b1 $feed_half $vdd_b2

# Cover the VSS bar with TopMetal2 on both sides of the feed
set inner [expr {$feed_half + $feed_gap}]
foreach {x1 x2} [list $left -$inner $inner $right] {
    draw metal7 $x1 $vss_b1 $x2 $vss_b2
}
foreach {x1 x2} [list $left -$inner $inner $right] {
    via_run {via4 via6} via5 $x1 $vss_b1 $x2 $vss_b2
}
via_run via4 via5 -$inner $vss_b1 $inner $vss_b2

# Label the ports side by side at the middle of the supply edge
pin VDD metal7 [expr {-$feed_half + 1.0}] $vss_b1 [expr {$feed_half - 1.0}] [expr {$vss_b1 + 4.0}]
pin VSS metal7 [expr {$inner + 1.0}] $vss_b1 [expr {$inner + 11.0}] [expr {$vss_b1 + 4.0}]

# Report the gate area
set fingers [expr {$rows * $fingers_per_row}]
puts [format "decap gate area_um2 = %.1f" \
    [expr {$fingers * [dict get $finger w] * [dict get $finger l]}]]
puts "decap fingers = $fingers"

finish_cell decap
quit -noprompt
