source [file join [file dirname [info script]] lib slice.tcl]

set width 36.0
set lower 7.0
set upper 19.5
lassign {6.0 13.2 20.4 27.6} x1 x2 x3 x4

# drops to the tracks, lower wire of a pair on the inner drop
set drop(CLK) 2.4
set drop(CLK_N) 1.6
set drop(D) 4.0
set drop(D_N) 3.2
set drop(Q) 31.6
set drop(Q_N) 32.4

# levels of the upper row's wiring
set data_in(D) [expr {$upper - 3.8}]
set data_in(D_N) [expr {$upper - 4.6}]
set clock_in(CLK) [expr {$lower - 3.8}]
set clock_in(CLK_N) [expr {$lower - 4.6}]
set bus_n {1.6 3.1}
set bus_p {3.9 5.4}

# Via1 field from the collector strip of a device up to y. The strip's 1.85 um of
# Metal1 carries only 1.85 mA, so the collector current is lifted to Metal2 at once.
proc collector_field {x y top} {
    slice::via_area 1 [expr {$x - 0.925}] [expr {$y + 1.01}] [expr {$x + 0.925}] $top
}

# base strip out to a 0.4 um column beside the device, run to y_end; side -1 left, 1 right
proc base_column {x y side y_end} {
    set stub_inner [expr {$x + $side * 0.9}]
    set stub_outer [expr {$x + $side * 1.6}]
    slice::rect m1 [expr {min($stub_inner, $stub_outer)}] [expr {$y - 1.26}] \
        [expr {max($stub_inner, $stub_outer)}] [expr {$y - 1.02}]
    set centre [expr {$x + $side * 1.4}]
    slice::rect m1 [expr {$centre - 0.2}] [expr {min($y - 1.26, $y_end - 0.2)}] \
        [expr {$centre + 0.2}] [expr {max($y - 1.02, $y_end + 0.2)}]
    return $centre
}

slice::read_kit
slice::begin cml_latch_2 $width {2.0 2.1}

# devices: data and hold pairs above, clock pair and tail below
foreach name {Q1 Q2 Q3 Q4} x [list $x1 $x2 $x3 $x4] {
    slice::npn $name $x $upper
}
foreach name {Q5 Q7 Q6} x [list $x1 $x2 $x3] {
    slice::npn $name $x $lower
    slice::npn_tie_down $x $lower
}

# upper rings tie down onto the lower rings, Q4 onto the ptap strip
foreach x [list $x1 $x2 $x3] {
    foreach side {-1 1} {
        set inner [expr {$x + $side * 2.65}]
        set outer [expr {$x + $side * 3.15}]
        slice::rect m1 [expr {min($inner, $outer)}] [expr {$lower + 2.9}] \
            [expr {max($inner, $outer)}] [expr {$upper - 2.5}]
    }
}
slice::npn_tie_down $x4 $upper

# net DATA: Q1 and Q2 emitters down to the Q5 collector
slice::rect m2 [expr {$x1 - 0.745}] [expr {$upper - 0.78}] [expr {$x2 + 0.745}] [expr {$upper + 0.77}]
slice::rect m2 [expr {$x1 - 0.745}] [expr {$lower + 2.0}] [expr {$x1 + 0.745}] [expr {$upper - 0.78}]
collector_field $x1 $lower [expr {$lower + 2.9}]

# net HOLD: Q3 and Q4 emitters down to the Q6 collector
slice::rect m2 [expr {$x3 - 0.745}] [expr {$upper - 0.78}] [expr {$x4 + 0.745}] [expr {$upper + 0.77}]
slice::rect m2 [expr {$x3 - 0.745}] [expr {$lower + 2.0}] [expr {$x3 + 0.745}] [expr {$upper - 0.78}]
collector_field $x3 $lower [expr {$lower + 2.9}]

# net TAIL: a Metal3 plate over the clock pair emitters and the Q7 collector
foreach x [list $x1 $x3] {
    slice::via_area 2 [expr {$x - 0.645}] [expr {$lower - 0.68}] [expr {$x + 0.645}] [expr {$lower + 0.67}]
}
collector_field $x2 $lower [expr {$lower + 2.6}]
slice::via_area 2 [expr {$x2 - 0.925}] [expr {$lower + 1.3}] [expr {$x2 + 0.925}] [expr {$lower + 2.6}]
slice::rect m3 [expr {$x1 - 0.745}] [expr {$lower - 0.68}] [expr {$x3 + 0.745}] [expr {$lower + 2.6}]

# net VB: Q7 base up to the Metal4 line
set column [base_column $x2 $lower 1 [slice::get vb centre]]
slice::stack 1 4 $column [slice::get vb centre] 1.2

# net EMITTER: Q7 emitter under Q6 to R3, whose far end is stacked onto VEE
set r3 [slice::rppd R3 3.2 2.2 $x4 [expr {$lower + 0.6}]]
slice::rect m2 [expr {$x2 - 0.745}] [expr {$lower - 3.1}] [expr {$x2 + 0.745}] [expr {$lower - 0.78}]
slice::rect m2 [expr {$x2 - 0.745}] [expr {$lower - 3.1}] [expr {$x4 + 1.5}] [expr {$lower - 1.6}]
lassign [dict get $r3 bottom] rx1 ry1 rx2 ry2
slice::rect m2 [expr {$x4 - 1.5}] [expr {$lower - 3.1}] [expr {$x4 + 1.5}] $ry2
lassign [dict get $r3 top_m1] rx1 ry1 rx2 ry2
slice::rect m1 $rx1 $ry1 $rx2 [expr {$lower + 4.4}]
slice::stack 1 6 $x4 [expr {$lower + 3.6}] 1.6

# net Q: Q2 and Q4 collectors on a Metal2 bus above the row
foreach x [list $x2 $x4] {
    collector_field $x $upper [expr {$upper + 2.0}]
    slice::rect m2 [expr {$x - 0.925}] [expr {$upper + 2.0}] [expr {$x + 0.925}] [expr {$upper + [lindex $bus_p 1]}]
}
slice::rect m2 [expr {$x2 - 0.925}] [expr {$upper + [lindex $bus_p 0]}] \
    [expr {$x4 + 0.925}] [expr {$upper + [lindex $bus_p 1]}]

# net Q_N: Q1 and Q3 collectors on a Metal3 bus below it
foreach x [list $x1 $x3] {
    collector_field $x $upper [expr {$upper + [lindex $bus_n 1]}]
    slice::via_area 2 [expr {$x - 0.925}] [expr {$upper + [lindex $bus_n 0]}] \
        [expr {$x + 0.925}] [expr {$upper + [lindex $bus_n 1]}]
}
slice::rect m3 [expr {$x1 - 0.925}] [expr {$upper + [lindex $bus_n 0]}] \
    [expr {$x3 + 0.925}] [expr {$upper + [lindex $bus_n 1]}]

# hold pair bases, crossed: Q3 on Q, Q4 on Q_N
set y_p [expr {$upper + ([lindex $bus_p 0] + [lindex $bus_p 1]) / 2.0}]
set y_n [expr {$upper + ([lindex $bus_n 0] + [lindex $bus_n 1]) / 2.0}]
set column [base_column $x3 $upper -1 $y_p]
slice::via 1 $column $y_p
set column [base_column $x4 $upper -1 $y_n]
slice::via 1 $column $y_n
slice::via 2 $column $y_n

# outputs to the right pieces of track 2 on pair wires
set half [expr {[slice::get pair wire] / 2.0}]
slice::rect m2 [expr {$x4 + 0.925}] [expr {$y_p - $half}] [expr {$drop(Q) + 0.2}] [expr {$y_p + $half}]
slice::drop_to_track $drop(Q) $y_p 2 0
slice::rect m3 [expr {$x3 + 0.925}] [expr {$y_n - $half}] [expr {$drop(Q_N) + 0.2}] [expr {$y_n + $half}]
slice::rect m3 [expr {$drop(Q_N) - 0.2}] [expr {$y_n - $half}] [expr {$drop(Q_N) + 0.2}] [slice::track_y 2 1]
slice::via 2 $drop(Q_N) [slice::track_y 2 1]
slice::track_wire 2 0 [expr {$drop(Q) - 0.2}] $width
slice::track_wire 2 1 [expr {$drop(Q_N) - 0.2}] $width

# data inputs from the left pieces of track 2, on Metal3 under the row
foreach pin {D D_N} x [list $x1 $x2] side {0 1} {
    set y $data_in($pin)
    set column [base_column $x $upper -1 $y]
    slice::via 1 $column $y
    slice::via 2 $column $y
    slice::rect m3 [expr {$drop($pin) - 0.2}] [expr {$y - 0.2}] [expr {$column + 0.2}] [expr {$y + 0.2}]
    slice::rect m3 [expr {$drop($pin) - 0.2}] [expr {$y - 0.2}] [expr {$drop($pin) + 0.2}] [slice::track_y 2 $side]
    slice::via 2 $drop($pin) [slice::track_y 2 $side]
    slice::track_wire 2 $side 0 [expr {$drop($pin) + 0.2}]
}

# clock inputs from track 1, which runs through, on Metal2 under the lower row
foreach pin {CLK CLK_N} x [list $x1 $x3] side {0 1} {
    set y $clock_in($pin)
    set column [base_column $x $lower -1 $y]
    slice::via 1 $column $y
    slice::rect m2 [expr {$drop($pin) - 0.2}] [expr {$y - 0.2}] [expr {$column + 0.2}] [expr {$y + 0.2}]
    slice::drop_to_track $drop($pin) $y 1 $side
}

# loads under the VCC rail, Metal3 risers down to the buses
set r1 [slice::rppd R1 3.4 1.72 $x3 37.5]
set r2 [slice::rppd R2 3.4 1.72 11.4 37.5]
foreach load [list $r1 $r2] x [list $x3 11.4] bottom [list [lindex $bus_p 0] [lindex $bus_n 0]] {
    slice::via_area 2 [expr {$x - 1.5}] 35.3 [expr {$x + 1.5}] 36.5
    slice::rect m3 [expr {$x - 0.75}] [expr {$upper + $bottom}] [expr {$x + 0.75}] 36.5
    lassign [dict get $load top_m1] rx1 ry1 rx2 ry2
    slice::rect m1 $rx1 $ry1 $rx2 41.7
    slice::stack 1 7 $x 40.6 2.2
}
slice::via_area 2 [expr {$x3 - 0.75}] [expr {$upper + [lindex $bus_p 0]}] \
    [expr {$x3 + 0.75}] [expr {$upper + [lindex $bus_p 1]}]

# pins
foreach pin {CLK CLK_N D D_N} index {1 1 2 2} side {0 1 0 1} {
    set y [slice::track_y $index $side]
    slice::pin $pin m2 0 [expr {$y - $half}] 0.3 [expr {$y + $half}] signal input
}
foreach pin {Q Q_N} side {0 1} {
    set y [slice::track_y 2 $side]
    slice::pin $pin m2 [expr {$width - 0.3}] [expr {$y - $half}] $width [expr {$y + $half}] signal output
}
slice::vb_pin inout
slice::pin VCC m7 0 [slice::get vcc bottom] $width [slice::get vcc top] power inout
slice::pin VEE m6 0 [slice::get vee bottom] $width [slice::get vee top] ground inout

slice::finish
quit -noprompt
