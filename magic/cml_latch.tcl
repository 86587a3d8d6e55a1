source [file join [file dirname [info script]] lib slice.tcl]
source [file join [file dirname [info script]] lib latch.tcl]

set drive [slice::drive_of cml_latch {2 4}]

set half [expr {[slice::get pair wire] / 2.0}]

if {$drive == 2} {
    set width $latch::width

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

} else {
    set width 50.4

    slice::read_kit
    slice::begin cml_latch_$drive $width {1.0 1.1 2.0 2.1 3.0 3.1 4.0 4.1}
    set ends [latch::body4 4.8 1 {} 0]
    latch::clock4 [dict get $ends clock] $width 1

    # outputs to the right edge on track 2, inputs from the left edge
    set risers [dict get $ends riser]
    latch::wire4 25.6 [dict get $risers Q] {} 47.2
    latch::join4 47.2 25.6 2 0 $width
    latch::wire4 32.0 [dict get $risers Q_N] {} 48.0
    latch::join4 48.0 32.0 2 1 $width
    latch::wire4 28.4 {} [list [dict get $ends data D]] 2.8
    latch::join4 2.8 28.4 2 0 0
    latch::wire4 30.4 {} [list [dict get $ends data D_N]] 2.8
    latch::join4 2.8 30.4 2 1 0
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
