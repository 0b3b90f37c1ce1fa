# emi_core layout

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

# Round to the 5 nm grid. Magic already has a snap command, so this helper has another name.
proc on_grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc draw {layer x1 y1 x2 y2} {
    box values [on_grid [expr {min($x1, $x2)}]] [on_grid [expr {min($y1, $y2)}]] \
        [on_grid [expr {max($x1, $x2)}]] [on_grid [expr {max($y1, $y2)}]]
    paint $layer
}

# Keep Via1 in the lower half of a strap and Via2 in the upper half, so that they never stack
proc lower_half {span} {
    lassign $span y1 y2
    return [list [expr {$y1 + 0.1}] [expr {($y1 + $y2) / 2.0 - 0.1}]]
}

proc upper_half {span} {
    lassign $span y1 y2
    return [list [expr {($y1 + $y2) / 2.0 + 0.1}] [expr {$y2 - 0.1}]]
}

proc half_width {net} {
    global trunk_half
    return [expr {[dict exists $trunk_half $net] ? [dict get $trunk_half $net] : 0.5}]
}

# Draw a row of finger groups centred on x = 0, with Metal2 straps across it. Each group
# is {role fingers} with role A, B or dummy, and roles gives the nets and gate side of A and B.
# A group given as {role fingers bare} gets no guard ring. Its well then ends 0.62 um past
# the diffusion, except where a tie stripe beside the outer fingers widens it, on the side
# away from x = 0 (on both sides for the middle group). The first group needs its ring.
proc fet_row {name kind size groups gap y roles tracks tie {dummy_tie ""}} {
    if {$dummy_tie eq ""} {set dummy_tie $tie}
    set wf [expr {[dict get $size w] / double([dict get $size nf])}]
    set l [dict get $size l]
    set pitch [expr {$l + 0.38}]

    # Find each group's ties and width
    set count [llength $groups]
    set total [expr {$gap * ($count - 1)}]
    set shapes {}
    set index 0
    foreach group $groups {
        lassign $group role fingers bare
        set sides {}
        if {$bare eq "bare"} {
            if {2 * $index + 1 <= $count} {lappend sides left}
            if {2 * $index + 1 >= $count} {lappend sides right}
            set span [expr {$fingers * $pitch + 1.54}]
            set outer [expr {$span + 0.51 * [llength $sides]}]
        } else {
            set span [expr {$fingers * $pitch + 1.02}]
            set outer $span
        }
        lappend shapes [list $span $outer $sides]
        set total [expr {$total + $outer}]
        incr index
    }
    set x [on_grid [expr {-$total / 2.0}]]

    # Place the finger groups, each bare one moved onto the ringed ones' centre line
    set placed {}
    set tied {}
    set index 0
    foreach group $groups shape $shapes {
        lassign $group role fingers bare
        lassign $shape span outer sides
        box values $x $y $x $y
        magic::gencell sg13g2::sg13_hv_$kind ${name}_$index w $wf l $l nf $fingers \
            guard [expr {$bare ne "bare"}] viasrc 0 viadrn 0 viagate 0
        select cell ${name}_$index
        lassign [instance list abutment] a1 b1 a2 b2
        if {$index == 0} {
            if {$bare eq "bare"} {error "$name needs a ringed group first"}
            set cy [expr {($b1 + $b2) / 2.0}]
            lassign [list $b1 $b2] y1 y2
        } elseif {$bare eq "bare"} {
            move n [on_grid [expr {$cy - ($b1 + $b2) / 2.0}]]
        }
        set x1 [expr {"left" in $sides ? $x + 0.51 : $x}]
        set x2 [expr {$x1 + $span}]

        # Give a bare group its ties inside its own cell, where Magic derives the thick
        # oxide of stripe and device together. A cell that the generator shares with an
        # earlier group already has them, and is flipped if they face the other way.
        if {$bare eq "bare"} {
            set cell [instance list celldef]
            set mirrored [string map {left right right left} $sides]
            if {![dict exists $tied $cell]} {
                if {"left" in $sides} {move e 0.51}
                edit
                foreach side $sides {
                    set tx [expr {$side eq "left" ? $x1 + 0.26 : $x2 - 0.26}]
                    draw hvnsubdiff [expr {$tx - 0.15}] [expr {$cy - $wf / 2.0}] \
                        [expr {$tx + 0.15}] [expr {$cy + $wf / 2.0}]
                    draw hvnsubdiffcont [expr {$tx - 0.08}] [expr {$cy - $wf / 2.0 + 0.07}] \
                        [expr {$tx + 0.08}] [expr {$cy + $wf / 2.0 - 0.07}]
                    draw metal1 [expr {$tx - 0.08}] [expr {$cy - $wf / 2.0}] \
                        [expr {$tx + 0.08}] [expr {$cy + $wf / 2.0}]
                    draw nwell [expr {$side eq "left" ? $x1 - 0.51 : $x2}] [expr {$cy - $wf / 2.0 - 0.62}] \
                        [expr {$side eq "left" ? $x1 : $x2 + 0.51}] [expr {$cy + $wf / 2.0 + 0.62}]
                }
                select top cell
                edit
                dict set tied $cell $sides
            } elseif {[dict get $tied $cell] eq $mirrored && $mirrored ne $sides} {
                sideways
            } elseif {[dict get $tied $cell] ne $sides} {
                error "$name group $index shares a cell whose ties face another way"
            }
            select cell ${name}_$index
            lassign [instance list abutment] a1 b1 a2 b2
        }
        if {abs($a1 - $x) > 0.006 || abs($a2 - $a1 - $outer) > 0.006} {
            error "$name group $index is not where it was planned"
        }
        lappend placed [list $role $x1 $x2 $fingers ${name}_$index $sides]
        set x [on_grid [expr {$x + $outer + $gap}]]
        incr index
    }
    select clear
    set left [lindex $placed 0 1]
    set right [lindex $placed end 2]
    set pad [expr {$wf / 2.0 + 0.22}]

    # Draw the source and drain straps
    set inner [expr {$wf / 2.0 - 0.4}]
    set count [llength $tracks]
    set width [expr {(2.0 * $inner - 0.6 * ($count - 1)) / $count}]
    set spans {}
    set top [expr {$cy + $inner}]
    foreach net $tracks {
        set span [list [expr {$top - $width}] $top]
        draw metal2 [expr {$left - 0.4}] [lindex $span 0] [expr {$right + 0.4}] [lindex $span 1]
        dict lappend spans $net $span
        set top [expr {$top - $width - 0.6}]
    }

    # Join the tie stripes of the bare groups to their strap
    foreach group $placed {
        lassign $group role x1 x2 fingers cell sides
        foreach side $sides {
            set tx [expr {$side eq "left" ? $x1 + 0.26 : $x2 - 0.26}]
            foreach span [dict get $spans $tie] {
                lassign [lower_half $span] v1 v2
                draw metal1 [expr {$tx - 0.15}] $v1 [expr {$tx + 0.15}] $v2
                draw via1 [expr {$tx - 0.1}] $v1 [expr {$tx + 0.1}] $v2
            }
        }
    }

    # Tie the dummies and the guard rings
    set edges {}
    foreach group $placed {
        lassign $group role x1 x2 fingers cell sides
        set net [expr {$role eq "dummy" ? $dummy_tie : $tie}]
        if {$sides eq ""} {lappend edges [list $x1 $net] [list $x2 $net]}
        if {$role eq "dummy"} {
            draw metal1 $x1 $y1 $x2 $y2
            foreach span [dict get $spans $net] {
                lassign [lower_half $span] v1 v2
                draw via1 [expr {$x1 + 0.5}] $v1 [expr {$x2 - 0.5}] $v2
            }
        }
    }
    foreach edge [lsort -unique -real -index 0 $edges] {
        lassign $edge x net
        foreach span [dict get $spans $net] {
            lassign [lower_half $span] v1 v2
            draw metal1 [expr {$x - 0.15}] $v1 [expr {$x + 0.15}] $v2
            draw via1 [expr {$x - 0.1}] $v1 [expr {$x + 0.1}] $v2
        }
    }

    # Connect sources and drains
    foreach group $placed {
        lassign $group role x1 x2 fingers
        if {$role eq "dummy"} continue
        set centre [expr {($x1 + $x2) / 2.0}]
        for {set column 0} {$column <= $fingers} {incr column} {
            set net [dict get $roles $role [expr {$column % 2 ? "S" : "D"}]]
            set cx [expr {$centre + ($column - $fingers / 2.0) * $pitch}]
            foreach span [dict get $spans $net] {
                lassign [lower_half $span] v1 v2
                draw via1 [expr {$cx - 0.1}] $v1 [expr {$cx + 0.1}] $v2
            }
        }
    }

    # Connect the gates on each side that has a strap. The generator leaves its gate
    # pads 0.16 um tall when it draws no via, so each is widened to 0.21 um for Via1.
    set gates {}
    foreach side {top bottom} sign {1 -1} {
        set py [expr {$cy + $sign * $pad}]
        set used 0
        foreach group $placed {
            lassign $group role x1 x2 fingers
            if {$role eq "dummy" || [dict get $roles $role gate] ni [list $side both]} continue
            set used 1
            set centre [expr {($x1 + $x2) / 2.0}]
            for {set finger 0} {$finger < $fingers} {incr finger} {
                set gx [expr {$centre + ($finger + 0.5 - $fingers / 2.0) * $pitch}]
                draw metal1 [expr {$gx - 0.35}] [expr {$py - 0.105}] [expr {$gx + 0.35}] [expr {$py + 0.105}]
                draw via1 [expr {$gx - 0.3}] [expr {$py - 0.1}] [expr {$gx + 0.3}] [expr {$py + 0.1}]
            }
        }
        if {$used} {
            draw metal2 [expr {$left - 0.4}] [expr {$py - 0.15}] [expr {$right + 0.4}] [expr {$py + 0.15}]
            dict set gates $side $py
        }
    }

    puts [format "%s row: x %.2f to %.2f, y %.2f to %.2f" $name $left $right $y1 $y2]
    return [dict create left $left right $right bottom $y1 top $y2 spans $spans gates $gates \
        groups $placed]
}

# Drop a strap onto its trunk
proc strap_tap {row net {x ""}} {
    global trunk_x
    if {$x eq ""} {set x [dict get $trunk_x $net]}
    set half [half_width $net]
    foreach span [dict get $row spans $net] {
        lassign [upper_half $span] v1 v2
        draw via2 [expr {$x - $half}] $v1 [expr {$x + $half}] $v2
    }
}

# Run a spur from a gate strap out past the guard ring to its trunk
proc gate_tap {row side net} {
    global trunk_x
    set x [dict get $trunk_x $net]
    set py [dict get $row gates $side]
    if {$side eq "top"} {
        set edge [expr {[dict get $row top] + 0.15}]
        set sign 1
    } else {
        set edge [expr {[dict get $row bottom] - 0.15}]
        set sign -1
    }
    draw metal2 [expr {$x - 0.5}] $py [expr {$x + 0.5}] [expr {$edge + $sign * 1.3}]
    draw via2 [expr {$x - 0.5}] [expr {$edge + $sign * 0.5}] [expr {$x + 0.5}] [expr {$edge + $sign * 1.2}]
    return [expr {$edge + $sign * 0.85}]
}

# Place one cap_cmim unit centred on x, y
proc mim_unit {name x y w l} {
    set x1 [on_grid [expr {$x - $w / 2.0 - 0.6}]]
    set y1 [on_grid [expr {$y - $l / 2.0 - 0.6}]]
    box values $x1 $y1 $x1 $y1
    magic::gencell sg13g2::cap_cmim $name w $w l $l
}

# Draw one Metal4 bar a net in order (an empty name leaves a free track), then run every
# stub to the last bar so that all have one length. Returns the bars and the last bar's y.
proc channel {stubs order y exit reach} {
    global bar_pitch
    set bars {}
    set bar_y [expr {$y + $exit * 10.0}]
    foreach net $order {
        if {$net ne ""} {
            dict set bars $net $bar_y
            draw metal4 -$reach [expr {$bar_y - 0.7}] $reach [expr {$bar_y + 0.7}]
        }
        set bar_y [expr {$bar_y + $exit * $bar_pitch}]
    }
    set last [expr {$bar_y - $exit * $bar_pitch}]
    foreach stub $stubs {
        lassign $stub net x
        set end [dict get $bars $net]
        draw metal3 [expr {$x - 0.5}] [expr {$y + $exit * 6.4}] [expr {$x + 0.5}] [expr {$last + $exit * 0.7}]
        draw via3 [expr {$x - 0.5}] [expr {$end - 0.6}] [expr {$x + 0.5}] [expr {$end + 0.6}]
    }
    return [list $bars $last]
}

# Draw an array of equal cap_cmim units in columns A B B A B A A B. The pattern is common
# centroid, and its mirror image about x = 0 swaps A and B, so both devices see the same
# edges and neighbours. Each column's plates leave one edge through Metal3 stubs to
# Metal4 bars, one per net, in the given order outward. With exit 1 the stubs leave the
# top edge at y, with exit -1 the bottom edge. The gap between columns is cap_gap unless
# one is given.
proc cap_array {name area units y exit nets order {gap ""}} {
    global cap_gap bar_pitch
    if {$gap eq ""} {set gap $cap_gap}
    set pattern {A B B A B A A B}
    set columns [llength $pattern]
    if {(2 * $units) % $columns} {
        error "$name needs a multiple of [expr {$columns / 2}] units per device"
    }
    set rows [expr {2 * $units / $columns}]
    set unit [expr {$area / $units}]
    set w [on_grid [expr {sqrt($unit)}]]
    set l [on_grid [expr {$unit / $w}]]
    set pitch_x [expr {$w + 1.2 + $gap}]
    set pitch_y [expr {$l + 1.2 + $cap_gap}]

    # Place the units and join each column
    set stubs {}
    set column 0
    foreach role $pattern {
        set cx [expr {($column - ($columns - 1) / 2.0) * $pitch_x}]
        set inward [expr {$cx < 0 ? 1 : -1}]
        for {set row 0} {$row < $rows} {incr row} {
            set cy [expr {$y - $exit * (($l + 1.2) / 2.0 + $row * $pitch_y)}]
            mim_unit ${name}_${column}_$row $cx $cy $w $l
            if {$row > 0} {
                draw metal5 [expr {$cx - 2}] $cy [expr {$cx + 2}] [expr {$cy + $exit * $pitch_y}]
                draw metal6 [expr {$cx - 2}] $cy [expr {$cx + 2}] [expr {$cy + $exit * $pitch_y}]
            }
        }

        # Take the top plate through TopMetal1 and TopVia1 down to Metal5
        set cy [expr {$y - $exit * ($l + 1.2) / 2.0}]
        set xt [expr {$cx + $inward * 3}]
        draw metal6 [expr {$xt - 1.3}] $cy [expr {$xt + 1.3}] [expr {$y + $exit * 4.0}]
        draw via5 [expr {$xt - 0.8}] [expr {$y + $exit * 2.2}] [expr {$xt + 0.8}] [expr {$y + $exit * 3.4}]
        draw metal5 [expr {$xt - 0.8}] [expr {$y + $exit * 2.2}] [expr {$xt + 0.8}] [expr {$y + $exit * 6.0}]

        # Take the bottom plate out on Metal5
        set xb [expr {$cx - $inward * 3}]
        draw metal5 [expr {$xb - 0.8}] $cy [expr {$xb + 0.8}] [expr {$y + $exit * 6.0}]

        # Step both down to Metal3
        foreach x [list $xt $xb] plate {top bottom} {
            draw via4 [expr {$x - 0.8}] [expr {$y + $exit * 4.4}] [expr {$x + 0.8}] [expr {$y + $exit * 5.8}]
            draw metal4 [expr {$x - 0.8}] [expr {$y + $exit * 4.4}] [expr {$x + 0.8}] [expr {$y + $exit * 8.0}]
            draw via3 [expr {$x - 0.8}] [expr {$y + $exit * 6.4}] [expr {$x + 0.8}] [expr {$y + $exit * 7.8}]
            lappend stubs [list [dict get $nets $role$plate] $x]
        }
        incr column
    }

    # Draw the bars, all as long as the outermost stubs
    set reach [expr {($columns - 1) / 2.0 * $pitch_x + 3.5}]
    lassign [channel $stubs $order $y $exit $reach] bars last

    # Report the array and each device's centroid
    puts [format "%s array: %d units of %.3f x %.3f um, %.2f um2 per device" $name \
        [expr {2 * $units}] $w $l [expr {$units * $w * $l}]]
    foreach role {A B} {
        set sum 0.0
        set column 0
        foreach other $pattern {
            if {$other eq $role} {set sum [expr {$sum + ($column - ($columns - 1) / 2.0) * $pitch_x}]}
            incr column
        }
        puts [format "%s centroid of the %s units: x %+.2f um" $name [dict get $nets ${role}top] \
            [expr {$sum / ($columns / 2)}]]
    }
    set far [expr {$y - $exit * ($l + 1.2 + ($rows - 1) * $pitch_y)}]
    return [dict create bars $bars edge [expr {$last + $exit * 0.7}] far $far pitch $pitch_x \
        reach $reach]
}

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

# Drop a trunk onto a channel bar
proc bar_tap {array net x} {
    set bar_y [dict get $array bars $net]
    set half [half_width $net]
    draw via3 [expr {$x - $half}] [expr {$bar_y - 0.6}] [expr {$x + $half}] [expr {$bar_y + 0.6}]
    return $bar_y
}

proc trunk {net x y1 y2} {
    set half [half_width $net]
    draw metal3 [expr {$x - $half}] [expr {min($y1, $y2) - 0.7}] [expr {$x + $half}] [expr {max($y1, $y2) + 0.7}]
}

# Label drawn metal as a port
proc pin {name layer x1 y1 x2 y2} {
    box values [on_grid $x1] [on_grid $y1] [on_grid $x2] [on_grid $y2]
    label $name c $layer
    port make
}

proc groups_of {template size} {
    set fingers [dict get $size nf]
    return [string map [list half [expr {$fingers / 2}] full $fingers] $template]
}

# Start the cell
drc off
snap internal
load emi_core
cellname delete (UNNAMED)
select top cell
select area
delete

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

# Report the size and write the cell
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "cell size_um = %.2f x %.2f" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
writeall force
gds write emi_core
quit -noprompt
