# ibastil macro layout

source [file join [file dirname [info script]] common.tcl]

# Read the drawn leaves as they were signed off. Read-only cells are written back to
# GDS exactly as read, which also keeps the resistors' EXTBlock, a mask hint that
# Magic loses from its own .mag files.
gds readonly true
foreach leaf {emi_core stage1_load stage2 bias_gen decap} {
    gds read ../$leaf.gds
}

start_cell ibastil

# Place the core at the origin, its INN side left and its INP side right
getcell emi_core child 0 0 parent 0 0

# Place the decap along the supply edge, turned so that its ports face left and its
# VDD bar faces the core. Its VSS trunk 18 (26.875 um from its middle) then lies level
# with the core's VSS bar of CG, and its VDD bar ends 6 um left of the core.
set vss_bar 27.4
set decap_x -181.31
set decap_y [expr {$vss_bar + 26.875}]
getcell decap 90 child 0 0 parent $decap_x $decap_y

# Abut the tail source on the core's right edge, its TAIL strap level with the core's
# TAIL bar (y 170.9), so that TAIL leaves the core through 8 um of Metal4
set tail_x 91.0
set tail_y 165.31
getcell stage1_load child 0 0 parent $tail_x $tail_y

# Place bias_gen right of the core, its NS bar level with the core's NS strap (y 82.91)
set bias_x 164.0
set bias_y -45.1
getcell bias_gen child 0 0 parent $bias_x $bias_y

# Place stage2 above bias_gen, mirrored so that its ports face the right edge and its
# CC array faces the core. D2 arrives under it, 3.6 um below its D2 bar.
set out_x 218.0
set out_y 129.5
getcell stage2 h child 0 0 parent $out_x $out_y

# Find the outline: the decap sets the left, bottom and top, the supply channel the right
set right 260.5
set top 242.0
select cell decap_0
lassign [box values] left bottom
select clear

# Start the outline 20 nm lower, where the decap's ThickGateOx ends. Magic makes that
# layer only on GDS output, around the devices' box.
set bottom [expr {$bottom - 0.02}]

# Channel right of stage2 and bias_gen: ENB and PB risers on Metal3, VDD and VSS on
# TopMetal2 (x of each run's left edge)
set enb_x 242.7
set pb_x 244.7
set vdd_x 247.7
set vss_x 254.6
set strap 4.9

# Run the supply straps along the top edge and down the right channel, on TopMetal2,
# clear of the decap's end. Both stay under 5 um wide, so their 2 um gap meets TM2.b
# beside each other.
set vdd_strap [list [expr {$top - 2.0 - 2 * $strap}] [expr {$top - 2.0 - $strap}]]
set vss_strap [list [expr {$top - $strap}] $top]
lassign $vdd_strap v1 v2
lassign $vss_strap s1 s2
draw metal7 -95.5 $v1 [expr {$vdd_x + $strap}] $v2
draw metal7 $vdd_x 101.7 [expr {$vdd_x + $strap}] $v2
draw metal7 $left 224.0 [expr {$left + $strap}] $s2
draw metal7 $left $s1 [expr {$vss_x + $strap}] $s2
draw metal7 $vss_x 109.5 [expr {$vss_x + $strap}] $s2

# Join the decap's VDD bar to the VDD strap, the only path from the VDD pin to the leaves
draw metal7 -95.5 224.0 [expr {-95.5 + $strap}] $v2

# Feed the core's VDD strap from the VDD strap above, through Metal2 under the core's
# INN riser and up a Metal3 riser in the channel beside the decap
draw metal2 -84.0 99.15 -32.44 102.51
stack 2 3 -84.0 99.4 -82.5 102.3
draw metal3 -84.0 99.4 -82.5 $v1
stack 3 7 -85.0 $v1 -80.0 $v2

# Feed the core's VSS bar of CG from the decap's VSS trunk 18, carried on Metal3 under the
# decap's VDD bar and up to Metal4 in the channel
draw metal3 -101.0 [expr {$vss_bar - 2.0}] -81.5 [expr {$vss_bar + 2.0}]
stack 3 4 -84.5 [expr {$vss_bar - 1.4}] -81.5 [expr {$vss_bar + 1.4}]
draw metal4 -84.5 [expr {$vss_bar - 0.7}] -65.975 [expr {$vss_bar + 0.7}]

# Join TAIL: the core's TAIL bar on Metal4 to the end of MT's TAIL strap
draw metal4 75.85 170.2 83.8 171.6
stack 2 4 81.0 170.3 83.8 171.5

# Feed MT's VDD strap from the VDD strap above, on Metal3 beside the core's edge
stack 2 3 81.0 174.22 82.2 175.42
draw metal3 81.0 174.22 82.2 $v1
stack 3 7 80.0 $v1 85.0 $v2

# Take NS from bias_gen's NS bar over the sink row's end to the core's NS strap
draw metal2 24.88 82.76 25.5 83.06
draw metal2 25.3 82.41 26.6 83.41
stack 2 4 25.4 82.41 28.0 83.41
draw metal4 26.8 82.21 [expr {$bias_x - 58.0}] 83.61

# Take PB from bias_gen's PB bar up the left channel to MT's gate strap
set x [expr {$bias_x - 58.0}]
draw metal4 102.3 87.41 $x 88.81
stack 3 4 102.3 87.5 103.7 88.7
draw metal3 102.5 87.41 103.5 177.2
draw metal2 101.21 175.97 102.5 176.27
stack 2 3 102.3 175.97 103.7 177.2

# Run D2 from the core's D2 trunk under stage2 and up into its D2 bar
draw metal4 11.5 124.5 188.5 125.9
stack 3 4 11.5 124.6 12.5 125.8
stack 3 4 187.5 124.6 188.5 125.8
draw metal3 187.5 124.6 188.5 128.6

# Take ENB from bias_gen's ENB bar up the right channel to MCL's gate pad in stage2
set x [expr {$bias_x + 58.0}]
draw metal4 $x 92.61 [expr {$enb_x + 1.1}] 94.01
stack 3 4 $enb_x 92.7 [expr {$enb_x + 1.1}] 93.9
draw metal3 $enb_x 92.61 [expr {$enb_x + 1.0}] 135.69
draw metal2 239.01 134.5 [expr {$enb_x + 1.0}] 135.69
stack 2 3 $enb_x 134.5 [expr {$enb_x + 1.0}] 135.69

# Take PB from the same bar's right end up to M7's gate strap
draw metal4 $x 87.41 [expr {$pb_x + 1.1}] 88.81
stack 3 4 $pb_x 87.5 [expr {$pb_x + 1.1}] 88.7
draw metal3 $pb_x 87.41 [expr {$pb_x + 1.0}] 148.74
draw metal2 233.04 147.54 [expr {$pb_x + 1.0}] 147.84
stack 2 3 $pb_x 147.54 [expr {$pb_x + 1.0}] 148.74

# Drop VDD onto bias_gen's VDD bar and M7's VDD strap
draw metal4 $x 103.01 [expr {$vdd_x + $strap}] 104.41
stack 4 7 $vdd_x 101.7 [expr {$vdd_x + $strap}] 105.7
draw metal2 233.04 144.405 [expr {$vdd_x + $strap}] 147.07
stack 2 7 $vdd_x 144.405 [expr {$vdd_x + $strap}] 147.07

# Drop VSS onto bias_gen's VSS bar and M6's VSS strap. M6's strap leaves on Metal4,
# because MCL and the D2 riser sit beyond its end on Metal2.
draw metal4 $x 110.81 [expr {$vss_x + $strap}] 112.21
stack 4 7 $vss_x 109.5 [expr {$vss_x + $strap}] 113.5
stack 2 4 233.5 130.49 235.1 131.39
draw metal4 233.5 130.49 [expr {$vss_x + $strap}] 131.39
stack 4 7 $vss_x 129.5 [expr {$vss_x + $strap}] 132.4

# Take OUT from the top of stage2's OUT trunk into the right channel and up to the
# top edge, the side away from the inputs
set out_riser 246.2
stack 3 4 217.5 158.6 218.5 159.6
draw metal4 217.5 158.5 [expr {$out_riser + 1.2}] 159.7
draw metal4 $out_riser 158.5 [expr {$out_riser + 1.2}] $top

# Take EN and IBIAS from bias_gen's bars to the right edge
draw metal4 $x 95.21 $right 96.61
draw metal4 $x -30.6 $right -29.2

# Take INN and INP from the bottom edge up to the core's side risers, as mirror images
foreach x {-77.85 76.85} {
    draw metal3 $x $bottom [expr {$x + 1.0}] 18.5
}

# Label the nets that benches and the model read. A leaf's own labels are lost when the
# macro is flattened, so each gets a label here, on a small piece of its own metal.
foreach {net layer x1 y1 x2 y2} {
    TAIL metal4 77.0 170.2 78.0 171.6
    G1 metal3 -2.75 60.0 -1.75 61.0
    G2 metal3 1.75 60.0 2.75 61.0
    D1 metal3 -12.5 140.0 -11.5 141.0
    D2 metal4 40.0 124.5 41.0 125.9
    NS metal4 50.0 82.21 51.0 83.61
    PB metal3 102.5 110.0 103.5 111.0
    ENB metal3 242.7 110.0 243.7 111.0
    CZ metal4 193.0 138.2 194.5 139.2
    pgate metal4 220.0 84.81 221.0 86.21
    en_buf metal4 220.0 97.81 221.0 99.21
    start metal4 220.0 100.41 221.0 101.81
    pull_2 metal4 220.0 105.61 221.0 107.01
    pull_1 metal4 220.0 108.21 221.0 109.61
    res_top metal3 173.5 -10.0 174.5 -9.0
    mirror_gate metal3 156.0 0.0 157.0 1.0
} {
    draw $layer $x1 $y1 $x2 $y2
    label $net c $layer
}

# Label the seven pins at the edges, in the subcircuit's port order, with the
# direction and use that the LEF gives them
set y [expr {$bottom + 2.0}]
foreach {net class use layer x1 y1 x2 y2} [list \
    VDD inout power metal7 $left [expr {$decap_y - 10.0}] [expr {$left + 4.0}] [expr {$decap_y + 10.0}] \
    VSS inout ground metal7 $left [expr {$decap_y - 28.0}] [expr {$left + 4.0}] [expr {$decap_y - 19.0}] \
    INP input analog metal3 76.85 $bottom 77.85 $y \
    INN input analog metal3 -77.85 $bottom -76.85 $y \
    OUT output analog metal4 $out_riser [expr {$top - 2.0}] [expr {$out_riser + 1.2}] $top \
    IBIAS input analog metal4 [expr {$right - 2.0}] -30.6 $right -29.2 \
    EN input signal metal4 [expr {$right - 2.0}] 95.21 $right 96.61] {
    draw $layer $x1 $y1 $x2 $y2
    pin $net $layer $x1 $y1 $x2 $y2
    port class $class
    port use $use
}

# Report the size and the leaves' MIM, which each leaf's script printed
set mim 0.0
foreach leaf {emi_core stage2 bias_gen} {
    set log [open ../$leaf.log]
    regexp {mim area_um2 = ([0-9.]+)} [read $log] -> area
    close $log
    set mim [expr {$mim + $area}]
}
puts [format "macro mim area_um2 = %.0f" $mim]
puts [format "macro size_um = %.3f x %.3f" [expr {$right - $left}] [expr {$top - $bottom}]]

# Obstruct every routing layer over the whole outline. lef write -hide obstructs only
# the extent of each layer's own shapes, which left Metal3 routable along the bottom
# edge, under the CB plates on INP and INN. The kit locks its obstruction types.
foreach layer {obsm1 obsm2 obsm3 obsm4 obsm5 obsm6 obsm7} {
    tech unlock $layer
    draw $layer $left $bottom [expr {$left + 1.0}] [expr {$bottom + 1.0}]
    draw $layer [expr {$right - 1.0}] [expr {$top - 1.0}] $right $top
}

# Write the cell, its GDS and its LEF abstract. The outline is the cell's extent, because
# the decap, the pins and the straps reach every edge.
select top cell
writeall force ibastil
gds write ibastil
lef write ibastil -hide
quit -noprompt
