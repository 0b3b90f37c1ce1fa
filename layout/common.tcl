# Procs shared by the layout scripts: placing kit devices in rows, unit MIM arrays,
# straps, trunks and port labels. Each script sources this file first and then sets
# its own spacings and trunk positions.

# Spacings that a script may change after sourcing this file
set cap_gap 2.0
set bar_pitch 2.6

# Trunk x positions and half widths by net, set by the script that uses strap_tap,
# gate_tap, bar_tap or trunk
set trunk_x {}
set trunk_half {}

# MIM area placed through mim_unit, um2
set mim_area 0.0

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
# Role keys D and S name the nets of a group's even and odd diffusion columns from its left end, not drain and source.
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
    global mim_area
    set mim_area [expr {$mim_area + $w * $l}]
    set x1 [on_grid [expr {$x - $w / 2.0 - 0.6}]]
    set y1 [on_grid [expr {$y - $l / 2.0 - 0.6}]]
    box values $x1 $y1 $x1 $y1
    magic::gencell sg13g2::cap_cmim $name w $w l $l
}

# Draw one capacitor as a grid of equal cap_cmim units, the array's lower left corner at
# x, y, with the bottom plates joined on Metal5 and the top plates on TopMetal1. Returns
# the units' centres by column and by row, bottom row first.
proc mim_array {name side columns rows x y} {
    global cap_gap
    set pitch [expr {$side + 1.2 + $cap_gap}]
    set xs {}
    set ys {}
    for {set index 0} {$index < $columns} {incr index} {
        lappend xs [expr {$x + ($side + 1.2) / 2.0 + $index * $pitch}]
    }
    for {set index 0} {$index < $rows} {incr index} {
        lappend ys [expr {$y + ($side + 1.2) / 2.0 + $index * $pitch}]
    }

    # Place the units and join each to its left and lower neighbours
    for {set column 0} {$column < $columns} {incr column} {
        for {set row 0} {$row < $rows} {incr row} {
            set cx [lindex $xs $column]
            set cy [lindex $ys $row]
            mim_unit ${name}_${column}_$row $cx $cy $side $side
            foreach layer {metal5 metal6} {
                if {$column > 0} {draw $layer [expr {$cx - $pitch}] [expr {$cy - 2}] $cx [expr {$cy + 2}]}
                if {$row > 0} {draw $layer [expr {$cx - 2}] [expr {$cy - $pitch}] [expr {$cx + 2}] $cy}
            }
        }
    }
    puts [format "%s array: %d units of %.3f um square, %.2f um2" $name [expr {$columns * $rows}] \
        $side [expr {$columns * $rows * $side * $side}]]
    return [dict create columns $xs rows $ys]
}

# Cover resistor bodies with EXTBlock (111/0), which Magic does not write for rppd, as
# mask hints of the edit cell. Each box is {x1 y1 x2 y2} in um.
proc extblock {boxes} {
    property MASKHINTS_EXTBLOCK [join [lmap box $boxes {format "%.3f %.3f %.3f %.3f" {*}$box}]]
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

# Stack vias from metal number low to metal number high over a box. Vias that share a
# metal go in opposite halves of the box, because Magic merges overlapping ones into a
# stacked type whose cuts break the via rules. TopVia1 is kept 0.35 um inside its half,
# because Magic encloses it in TopMetal1 by less than TV1.d asks.
proc stack {low high x1 y1 x2 y2} {
    set along [expr {$x2 - $x1 >= $y2 - $y1}]
    set middle [expr {$along ? ($x1 + $x2) / 2.0 : ($y1 + $y2) / 2.0}]
    set halves [expr {$along ? [list [list $x1 $y1 $middle $y2] [list $middle $y1 $x2 $y2]] \
        : [list [list $x1 $y1 $x2 $middle] [list $x1 $middle $x2 $y2]]}]
    for {set level [expr {$low + 1}]} {$level < $high} {incr level} {
        draw metal$level $x1 $y1 $x2 $y2
    }
    for {set level $low} {$level < $high} {incr level} {
        lassign [lindex $halves [expr {($level - $low) % 2}]] a1 b1 a2 b2
        set inset [expr {$level == 5 ? 0.35 : 0.0}]
        draw via$level [expr {$a1 + $inset}] [expr {$b1 + $inset}] [expr {$a2 - $inset}] [expr {$b2 - $inset}]
    }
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

# Start an empty cell in the edit window
proc start_cell {name} {
    drc off
    snap internal
    load $name
    cellname delete (UNNAMED)
    select top cell
    select area
    delete
}

# Report the size, then write every cell and the GDS. Magic draws the same sequence of
# device cell names in every run, so each leaf prefixes its own, which lets the macro
# hold every leaf in one session.
proc finish_cell {name} {
    select top cell
    lassign [box values] x1 y1 x2 y2
    puts [format "cell size_um = %.2f x %.2f" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    foreach child [cellname list children $name] {
        cellname rename $child ${name}_$child
    }
    writeall force
    gds write $name
}
