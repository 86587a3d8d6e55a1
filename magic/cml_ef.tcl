source [file join [file dirname [info script]] lib slice.tcl]

set drive [slice::drive_of cml_ef {2}]

set width 21.6
set row 21.0
set columns {6.0 15.6}

slice::read_kit
slice::begin cml_ef_$drive $width {1.0 1.1}

foreach x $columns input {A A_N} output {Y Y_N} side {0 1} index {1 2} {
    slice::npn Q$index $x $row
    slice::npn_tie_down $x $row
    set sink [slice::rppd R$index 3.2 13.3 $x 8.98]

    # sink foot to the ptap strip
    lassign [dict get $sink bottom_m1] x1 y1 x2 y2
    slice::rect m1 $x1 [slice::get ptap diffusion_bottom] $x2 $y2

    # emitter down to the sink head
    lassign [dict get $sink top] x1 y1 x2 y2
    slice::rect m2 [expr {$x - 0.745}] $y1 [expr {$x + 0.745}] [expr {$row - 0.5}]

    # emitter out to the track on the right
    slice::rect m2 [expr {$x + 0.745}] 16.4 [expr {$x + 4.4}] 16.8
    slice::drop_to_track [expr {$x + 4.2}] 16.6 1 $side
    slice::track_wire 1 $side [expr {$x + 4.0}] $width

    # base in from the track on the left
    slice::rect m1 [expr {$x - 1.5}] [expr {$row - 1.26}] [expr {$x - 0.9}] [expr {$row - 1.02}]
    slice::rect m1 [expr {$x - 1.5}] 17.0 [expr {$x - 1.1}] [expr {$row - 1.02}]
    slice::via 1 [expr {$x - 1.3}] 17.2
    slice::rect m2 [expr {$x - 4.4}] 17.0 [expr {$x - 1.1}] 17.4
    slice::drop_to_track [expr {$x - 4.2}] 17.2 1 $side
    slice::track_wire 1 $side 0 [expr {$x - 4.0}]

    # collector lifted to Metal3 at its strip, whose Metal1 carries only 1.85 mA, then up to VCC
    foreach level {1 2} {
        slice::via_area $level [expr {$x - 0.925}] [expr {$row + 1.01}] [expr {$x + 0.925}] [expr {$row + 2.6}]
    }
    slice::rect m3 [expr {$x - 0.925}] [expr {$row + 1.01}] [expr {$x + 0.925}] 38.4
    slice::stack 3 7 $x 37.3 2.2

    set half [expr {[slice::get pair wire] / 2.0}]
    set y [slice::track_y 1 $side]
    slice::pin $input m2 0 [expr {$y - $half}] 0.3 [expr {$y + $half}] signal input
    slice::pin $output m2 [expr {$width - 0.3}] [expr {$y - $half}] $width [expr {$y + $half}] signal output
}

slice::supply_pins inout

slice::finish
quit -noprompt
