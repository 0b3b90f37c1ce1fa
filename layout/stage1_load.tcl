# stage1_load layout

source [file join [file dirname [info script]] common.tcl]

# Set the device size (w is the total over all fingers, um). L matches M7 and MP7, so
# the tail, the output stage and the reference share one channel length.
set tail {w 100 l 1 nf 10}

start_cell stage1_load

# Draw MT with a dummy finger at each end. The roles put VDD on the even columns, so both
# outer stripes are sources and each drain stripe serves two fingers, which leaves TAIL
# the least junction. TAIL's strap is the middle one of five, so it stays narrow.
set row [fet_row tail pmos $tail [groups_of {{dummy 1} {A full} {dummy 1}} $tail] 0 0 \
    {A {D VDD S TAIL G PB gate top}} {VDD VDD TAIL VDD VDD} VDD]

# Label the ports on the straps, at the left end
set x [expr {[dict get $row left] - 0.4}]
lassign [lindex [dict get $row spans VDD] 0] y1 y2
pin VDD metal2 $x $y1 [expr {$x + 1.0}] $y2
lassign [lindex [dict get $row spans TAIL] 0] y1 y2
pin TAIL metal2 $x $y1 [expr {$x + 1.0}] $y2
set y [dict get $row gates top]
pin PB metal2 $x [expr {$y - 0.15}] [expr {$x + 1.0}] [expr {$y + 0.15}]

finish_cell stage1_load
quit -noprompt
