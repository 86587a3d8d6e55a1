source [file join [file dirname [info script]] lib slice.tcl]
source [file join [file dirname [info script]] lib latch.tcl]

set drive [slice::drive_of cml_latch {2}]

set width $latch::width
set half [expr {[slice::get pair wire] / 2.0}]

slice::read_kit
slice::begin cml_latch_$drive $width {2.0 2.1}
set ends [latch::body 0.0 {}]

# outputs to the right pieces of track 2
latch::outputs_to_track $ends 2 $width

# data inputs from the left pieces of track 2
foreach end [dict get $ends data] side {0 1} {
    lassign $end x y
    latch::riser_to_track $x $y 2 $side
    slice::track_wire 2 $side 0 [expr {$x + 0.2}]
}

# clock inputs from track 1, which runs through
foreach end [dict get $ends clock] side {0 1} {
    lassign $end x y
    slice::drop_to_track $x $y 1 $side
}

# pins
foreach pin {CLK CLK_N D D_N} index {1 1 2 2} side {0 1 0 1} {
    set y [slice::track_y $index $side]
    slice::pin $pin m2 0 [expr {$y - $half}] 0.3 [expr {$y + $half}] signal input
}
foreach pin {Q Q_N} side {0 1} {
    set y [slice::track_y 2 $side]
    slice::pin $pin m2 [expr {$width - 0.3}] [expr {$y - $half}] $width [expr {$y + $half}] signal output
}
slice::supply_pins inout

slice::finish
quit -noprompt
