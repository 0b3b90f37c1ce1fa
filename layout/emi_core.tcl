# emi_core layout

source [file join [file dirname [info script]] common.tcl]

# Set the device sizes (w is the total over all fingers, um)
set follower {w 400 l 1 nf 20}
set sink     {w 200 l 2 nf 8}
set pair     {w 150 l 2 nf 10}
set mirror   {w 140 l 8 nf 10}

# Set the MIM capacitors. CB is balance_area um2 per device in balance_units equal units
# and CG gate_cap_area um2 in gate_cap_units, both multiples of four. CT and CX share one
# array of square units tail_unit um on a side, tail_cap_units per CT and
# neutral_cap_units per CX. The schematic's w and l must give the same area per device,
# because LVS compares them.
set balance_area [expr {80.0 * 84.0}]
set balance_units 24
set gate_cap_area [expr {4 * 12.9 * 12.9}]
set gate_cap_units 4
set tail_unit 12.9
set tail_cap_units 4
set neutral_cap_units 6

# Set the spacings
set row_gap 3.0
set well_gap 3.6
set cap_gap 2.0
set bar_pitch 2.6
set stub_pitch 2.6
set side_gap 1.0

# Space CG's columns wider than the other arrays', so that its innermost stubs clear the
# INN and INP trunks
set gate_cap_gap 3.75

# Place the Metal3 trunks
set trunk_x {VSS 0 G1 -2.25 G2 2.25 INN -4.25 INP 4.25 D1 -12 D2 12}
set trunk_half {VSS 0.75}

# Pick the list of all k-element subsets of items, in order
proc combinations {items size} {
    if {$size == 0} {return [list {}]}
    if {[llength $items] < $size} {return {}}
    set rest [lrange $items 1 end]
    set result {}
    foreach tail [combinations $rest [expr {$size - 1}]] {
        lappend result [linsert $tail 0 [lindex $items 0]]
    }
    return [concat $result [combinations $rest $size]]
}

# Find the signs that balance a list of weights best, with up to eight equal answers.
# The answer depends only on the sorted weights, so it is kept for each sorted list.
proc best_signs {weights} {
    global sign_memo
    set order [lsort -integer -decreasing -indices $weights]
    set sorted {}
    foreach i $order {lappend sorted [lindex $weights $i]}
    if {![info exists sign_memo($sorted)]} {
        set best {}
        set least ""
        set count [llength $sorted]
        for {set mask 0} {$mask < (1 << $count)} {incr mask 2} {
            set sum 0
            set signs {}
            for {set i 0} {$i < $count} {incr i} {
                set sign [expr {($mask >> $i) & 1 ? -1 : 1}]
                lappend signs $sign
                incr sum [expr {$sign * [lindex $sorted $i]}]
            }
            set sum [expr {abs($sum)}]
            if {$least eq "" || $sum < $least} {
                set least $sum
                set best [list $signs]
            } elseif {$sum == $least && [llength $best] < 8} {
                lappend best $signs
            }
        }
        set sign_memo($sorted) [list $least $best]
    }
    lassign $sign_memo($sorted) least best
    set result {}
    foreach signs $best {
        set mapped [lrepeat [llength $weights] 0]
        foreach i $order sign $signs {lset mapped $i $sign}
        lappend result $mapped
    }
    return [list $least $result]
}

# Compare two cost lists, first entry first
proc lexless {a b} {
    foreach x $a y $b {
        if {$x < $y} {return 1}
        if {$x > $y} {return 0}
    }
    return 0
}

# Place CT1 (A), CT2 (B), CX1 (C) and CX2 (D) on a grid of rows, row 0 nearest the
# channel. The right half is the left half mirrored with A and B, C and D swapped, so
# each device's mirror twin sees the same edges and neighbours. The left half is then
# searched for, in this order: the least x offset of CT's centroid, then of CX's (an odd
# count cannot reach zero, because every column sits half a pitch off the axis), the
# least y offset between CT's and CX's centroids, and the fewest equal neighbours.
proc tail_pattern {ct cx rows} {
    set cells [expr {$ct + $cx}]
    set half [expr {$cells / $rows}]
    set swap {A B B A C D D C}
    set all {}
    for {set k 0} {$k < $cells} {incr k} {lappend all $k}
    set best ""
    foreach chosen [combinations $all $ct] {
        set others {}
        set height(ct) 0
        set height(cx) 0
        foreach k $all {
            if {$k in $chosen} {
                incr height(ct) [expr {$k / $half}]
            } else {
                lappend others $k
                incr height(cx) [expr {$k / $half}]
            }
        }
        set skew [expr {abs($height(ct) * $cx - $height(cx) * $ct)}]
        foreach group {chosen others} {
            set weights {}
            foreach k [set $group] {lappend weights [expr {2 * ($half - $k % $half) - 1}]}
            lassign [best_signs $weights] least($group) signs($group)
        }
        set key [list $least(chosen) $least(others) $skew]
        if {$best ne "" && [lexless [lrange $best 0 2] $key]} continue

        # Build each balanced grid and count equal neighbours
        foreach ct_signs $signs(chosen) {
            foreach cx_signs $signs(others) {
                set left {}
                foreach k $chosen sign $ct_signs {dict set left $k [expr {$sign > 0 ? "A" : "B"}]}
                foreach k $others sign $cx_signs {dict set left $k [expr {$sign > 0 ? "C" : "D"}]}
                set grid {}
                for {set r 0} {$r < $rows} {incr r} {
                    set row {}
                    for {set j 0} {$j < $half} {incr j} {
                        lappend row [dict get $left [expr {$r * $half + $j}]]
                    }
                    for {set j [expr {$half - 1}]} {$j >= 0} {incr j -1} {
                        lappend row [dict get $swap [dict get $left [expr {$r * $half + $j}]]]
                    }
                    lappend grid $row
                }
                set touching 0
                for {set r 0} {$r < $rows} {incr r} {
                    for {set c 0} {$c < 2 * $half} {incr c} {
                        set role [lindex $grid $r $c]
                        if {$c > 0 && [lindex $grid $r [expr {$c - 1}]] eq $role} {incr touching}
                        if {$r > 0 && [lindex $grid [expr {$r - 1}] $c] eq $role} {incr touching}
                    }
                }
                set cost [concat $key $touching]
                if {$best eq "" || [lexless $cost [lrange $best 0 3]]} {
                    set best [concat $cost [list $grid]]
                }
            }
        }
    }
    return [lindex $best 4]
}

# Draw CT and CX as one array of equal cap_cmim units in the pattern above, in the number
# of rows, four at most, that brings it nearest to square. Every top plate is on the same
# net and is joined up its column on TopMetal1. Each bottom plate drops through Via4 to a
# Metal4 track of its own, which runs under the units nearer the channel, so every
# column leaves the array with one stub per row and one for the top plates. With exit
# -1 the stubs leave the bottom edge at y. An empty entry in order leaves a bar free.
proc tail_array {name side ct_units cx_units y exit top nets order} {
    global cap_gap bar_pitch stub_pitch

    # Choose the rows
    set cells [expr {$ct_units + $cx_units}]
    set rows 0
    foreach candidate {1 2 3 4} {
        if {$cells % $candidate} continue
        set span [expr {max(2 * $cells / $candidate, $candidate)}]
        if {$rows == 0 || $span < $longest} {
            set rows $candidate
            set longest $span
        }
    }
    set columns [expr {2 * $cells / $rows}]
    set pattern [tail_pattern $ct_units $cx_units $rows]
    set w [on_grid $side]
    set pitch [expr {$w + 1.2 + $cap_gap}]
    if {$rows * $stub_pitch + 1.6 > $w + 1.2} {
        error "$name: $rows rows need units wider than $w um for their stubs"
    }

    # Place the units and the bottom plate tracks
    set stubs {}
    for {set column 0} {$column < $columns} {incr column} {
        set cx [expr {($column - ($columns - 1) / 2.0) * $pitch}]
        set inward [expr {$cx < 0 ? 1 : -1}]
        for {set row 0} {$row < $rows} {incr row} {
            set cy [expr {$y - $exit * (($w + 1.2) / 2.0 + $row * $pitch)}]
            mim_unit ${name}_${column}_$row $cx $cy $w $w
            if {$row > 0} {
                draw metal6 [expr {$cx - 2}] $cy [expr {$cx + 2}] [expr {$cy + $exit * $pitch}]
            }
            set xb [expr {$cx + $inward * ($rows / 2.0 - 1 - $row) * $stub_pitch}]
            draw via4 [expr {$xb - 0.5}] [expr {$cy - 0.5}] [expr {$xb + 0.5}] [expr {$cy + 0.5}]
            draw metal4 [expr {$xb - 0.5}] $cy [expr {$xb + 0.5}] [expr {$y + $exit * 8.0}]
            draw via3 [expr {$xb - 0.5}] [expr {$y + $exit * 6.4}] [expr {$xb + 0.5}] [expr {$y + $exit * 7.8}]
            lappend stubs [list [dict get $nets [lindex $pattern $row $column]] $xb]
        }

        # Take the top plates through TopMetal1 and TopVia1 down to Metal3
        set cy [expr {$y - $exit * ($w + 1.2) / 2.0}]
        set xt [expr {$cx + $inward * $rows / 2.0 * $stub_pitch}]
        draw metal6 [expr {$xt - 1.3}] $cy [expr {$xt + 1.3}] [expr {$y + $exit * 4.0}]
        draw via5 [expr {$xt - 0.8}] [expr {$y + $exit * 2.2}] [expr {$xt + 0.8}] [expr {$y + $exit * 3.4}]
        draw metal5 [expr {$xt - 0.8}] [expr {$y + $exit * 2.2}] [expr {$xt + 0.8}] [expr {$y + $exit * 6.0}]
        draw via4 [expr {$xt - 0.8}] [expr {$y + $exit * 4.4}] [expr {$xt + 0.8}] [expr {$y + $exit * 5.8}]
        draw metal4 [expr {$xt - 0.8}] [expr {$y + $exit * 4.4}] [expr {$xt + 0.8}] [expr {$y + $exit * 8.0}]
        draw via3 [expr {$xt - 0.8}] [expr {$y + $exit * 6.4}] [expr {$xt + 0.8}] [expr {$y + $exit * 7.8}]
        lappend stubs [list $top $xt]
    }

    # Draw the bars, all as long as the outermost stubs
    set reach [expr {($columns - 1) / 2.0 * $pitch + $rows / 2.0 * $stub_pitch + 0.8}]
    lassign [channel $stubs $order $y $exit $reach] bars last

    # Report the pattern, far row first, and each device's centroid
    set area [expr {$w * $w}]
    puts [format "%s array: %d units of %.3f x %.3f um in %d rows of %d, %.2f um2 per CT, %.2f um2 per CX" \
        $name [expr {2 * $cells}] $w $w $rows $columns [expr {$ct_units * $area}] [expr {$cx_units * $area}]]
    foreach row [lreverse $pattern] {
        puts "$name row: [string map $nets $row]"
    }
    foreach role {A B C D} {
        set sum_x 0.0
        set sum_y 0.0
        set count 0
        for {set row 0} {$row < $rows} {incr row} {
            for {set column 0} {$column < $columns} {incr column} {
                if {[lindex $pattern $row $column] ne $role} continue
                set sum_x [expr {$sum_x + ($column - ($columns - 1) / 2.0) * $pitch}]
                set sum_y [expr {$sum_y + ($row - ($rows - 1) / 2.0) * $pitch}]
                incr count
            }
        }
        puts [format "%s centroid of the %s units: x %+.2f um, y %+.2f um" $name \
            [dict get $nets $role] [expr {$sum_x / $count}] [expr {$sum_y / $count}]]
    }
    return [dict create bars $bars edge [expr {$last + $exit * 0.7}] pitch $pitch reach $reach]
}

# Start the cell
start_cell emi_core

# Draw the balance capacitors, stubs leaving upward from y = 0
set balance [cap_array balance $balance_area $balance_units 0 1 \
    {Atop G1 Btop G2 Abottom INN Bbottom INP} {INN G1 G2 INP}]

# Draw CG above the balance channel, stubs leaving downward into a channel of its own.
# The VSS bar lies between the gate bars, so that each has it on one side, and a free bar
# keeps G2's bar away from INP's in the balance channel.
set gate_order {G1 VSS G2 {}}
set y [expr {[dict get $balance edge] + $row_gap + 10.0 + ([llength $gate_order] - 1) * $bar_pitch + 0.7}]
set gate_caps [cap_array gate_cap $gate_cap_area $gate_cap_units $y -1 \
    {Atop G1 Btop G2 Abottom VSS Bbottom VSS} $gate_order $gate_cap_gap]

# Split B in two groups as well as A, so both devices have the same number of drain
# columns and the same columns beside a guard ring
set quad {{dummy 1} {A half} {B half} {B half} {A half} {dummy 1}}

# Draw the sinks
set y [expr {[dict get $gate_caps far] + $row_gap}]
set sinks [fet_row sink nmos $sink [groups_of $quad $sink] 0 $y \
    {A {D G1 S VSS G NS gate both} B {D G2 S VSS G NS gate both}} {G1 VSS G2} VSS]

# Draw the followers
set y [expr {[dict get $sinks top] + $row_gap}]
set followers [fet_row follower nmos $follower [groups_of $quad $follower] 0 $y \
    {A {D VDD S G1 G INN gate top} B {D VDD S G2 G INP gate bottom}} {G1 VDD VSS VDD G2} VSS]

# Draw the mirror as a cross-coupled quad, B A under A B
set mirror_roles {A {D D1 S VSS G D1 gate top} B {D D2 S VSS G D1 gate top}}
set y [expr {[dict get $followers top] + $row_gap}]
set mirrors_low [fet_row mirror_low nmos $mirror [groups_of {{dummy 1} {B half} {A half} {dummy 1}} $mirror] \
    0 $y $mirror_roles {D1 VSS D2} VSS]
set y [expr {[dict get $mirrors_low top] + $row_gap}]
set mirrors [fet_row mirror_high nmos $mirror [groups_of {{dummy 1} {A half} {B half} {dummy 1}} $mirror] \
    0 $y $mirror_roles {D1 VSS D2} VSS]

# Draw the pair as A B A, MP1's halves outside in wells of their own and MP2 whole in
# one well between them, with a dummy well at each end. The edge of the wells on TAIL
# carries most of CW, so there are three of them, with no guard ring and a tie stripe
# only on the outer sides. The dummy wells sit on VDD, because on TAIL their junction
# would add to CW.
set pair_groups {{dummy 1} {A half bare} {B full bare} {A half bare} {dummy 1}}
set y [expr {[dict get $mirrors top] + $row_gap + 0.8}]
set pairs [fet_row pair pmos $pair [groups_of $pair_groups $pair] $well_gap $y \
    {A {D D1 S TAIL G G1 gate top} B {D D2 S TAIL G G2 gate bottom}} {VDD D1 TAIL D2 VDD} TAIL VDD]

# Draw CT and CX above the pair, stubs leaving downward. The input bars lie beyond the
# gate bars, so that the gate trunks never pass under them, and two free bars keep INP's
# bar away from G1's.
set tail_order {INN INP {} {} G1 TAIL G2}
set y [expr {[dict get $pairs top] + 0.8 + $row_gap + 10.0 + ([llength $tail_order] - 1) * $bar_pitch + 0.7}]
set tail_caps [tail_array tail_cap $tail_unit $tail_cap_units $neutral_cap_units $y -1 TAIL \
    {A G1 B G2 C INN D INP} $tail_order]

# Connect VSS
foreach row [list $sinks $followers $mirrors_low $mirrors] {
    strap_tap $row VSS
}

# Run VSS past CG's VSS bar to its outer gate bar, so that it crosses G1 and G2 alike
bar_tap $gate_caps VSS 0
trunk VSS 0 [dict get $gate_caps bars G2] [dict get $mirrors top]

# Connect G1 and G2, both trunks from the outer gate bar of one channel to that of the other
set balance_bars [dict get $balance bars]
set tail_bars [dict get $tail_caps bars]
set low [expr {min([dict get $balance_bars G1], [dict get $balance_bars G2])}]
set high [expr {max([dict get $tail_bars G1], [dict get $tail_bars G2])}]
foreach net {G1 G2} side {top bottom} {
    set x [dict get $trunk_x $net]
    strap_tap $sinks $net
    strap_tap $followers $net
    bar_tap $balance $net $x
    bar_tap $gate_caps $net $x
    bar_tap $tail_caps $net $x
    gate_tap $pairs $side $net
    trunk $net $x $low $high
}

# Connect the inputs, both trunks across the whole follower row
foreach net {INN INP} side {top bottom} {
    set x [dict get $trunk_x $net]
    gate_tap $followers $side $net
    trunk $net $x [bar_tap $balance $net $x] [expr {[dict get $followers top] + 1.0}]
}

# Take the inputs up to CX along the sides of the cell, clear of every row and bar, so
# that neither crosses G1 or G2 on the way
set side_x 0.0
foreach row [list $sinks $followers $mirrors_low $mirrors $pairs] {
    set side_x [expr {max($side_x, -[dict get $row left] + 1.2, [dict get $row right] + 1.2)}]
}
set reach [expr {max([dict get $balance reach], [dict get $gate_caps reach], [dict get $tail_caps reach])}]
set side_x [on_grid [expr {max($side_x, $reach) + $side_gap + 0.5}]]
foreach net {INN INP} sign {-1 1} {
    set x [expr {$sign * $side_x}]
    foreach array [list $balance $tail_caps] {
        set bar_y [dict get $array bars $net]
        draw metal4 [expr {$sign * [dict get $array reach]}] [expr {$bar_y - 0.7}] \
            [expr {$x + $sign * 0.5}] [expr {$bar_y + 0.7}]
    }
    trunk $net $x [bar_tap $balance $net $x] [bar_tap $tail_caps $net $x]
}

# Connect the drains of the pair and the mirror
foreach net {D1 D2} {
    strap_tap $pairs $net
    strap_tap $mirrors $net
    strap_tap $mirrors_low $net
    trunk $net [dict get $trunk_x $net] [dict get $mirrors_low bottom] [dict get $pairs top]
}
gate_tap $mirrors_low top D1
gate_tap $mirrors top D1

# Connect TAIL, both trunks across the whole pair row
set tail_x [dict get $tail_caps pitch]
foreach x [list -$tail_x $tail_x] {
    strap_tap $pairs TAIL $x
    trunk TAIL $x [dict get $pairs bottom] [bar_tap $tail_caps TAIL $x]
}

# Take VDD from the follower row to the dummy wells
foreach x {-20 20} {
    strap_tap $followers VDD $x
    strap_tap $pairs VDD $x
    trunk VDD $x [dict get $followers bottom] [dict get $pairs top]
}

# Label the ports
set mid [expr {[dict get $sinks top] + 1.5}]
foreach net {VSS G1 G2} {
    set x [dict get $trunk_x $net]
    set half [half_width $net]
    pin $net metal3 [expr {$x - $half}] [expr {$mid - 0.5}] [expr {$x + $half}] [expr {$mid + 0.5}]
}
set y [expr {[dict get $sinks bottom] - 1.0}]
foreach net {INN INP} {
    set x [dict get $trunk_x $net]
    pin $net metal3 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
}
set y [expr {[dict get $mirrors top] + 2.3}]
foreach net {D1 D2} {
    set x [dict get $trunk_x $net]
    pin $net metal3 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
}
set y [expr {[dict get $pairs top] + 2.0}]
pin TAIL metal3 [expr {$tail_x - 0.5}] [expr {$y - 0.5}] [expr {$tail_x + 0.5}] [expr {$y + 0.5}]
lassign [lindex [dict get $followers spans VDD] 0] y1 y2
set x [expr {[dict get $followers left] + 0.5}]
pin VDD metal2 $x $y1 [expr {$x + 1.0}] $y2
set y [dict get $sinks gates top]
set x [expr {[dict get $sinks left] + 0.5}]
pin NS metal2 $x [expr {$y - 0.15}] [expr {$x + 1.0}] [expr {$y + 0.15}]

# Measure the pair wells on TAIL, as drawn in each device's cell
set area 0.0
set perimeter 0.0
foreach group [dict get $pairs groups] {
    if {[lindex $group 0] eq "dummy"} continue
    select cell [lindex $group 4]
    set cell [instance list celldef]
    load $cell
    select top cell
    select area nwell
    lassign [select bbox] x1 y1 x2 y2
    set area [expr {$area + ($x2 - $x1) * ($y2 - $y1)}]
    set perimeter [expr {$perimeter + 2.0 * ($x2 - $x1 + $y2 - $y1)}]
    load emi_core
}
puts [format "pair wells area_um2 = %.2f" $area]
puts [format "pair wells perimeter_um = %.2f" $perimeter]

# Report the MIM area and the size, and write the cell
puts [format "mim area_um2 = %.1f" $mim_area]
finish_cell emi_core
quit -noprompt
