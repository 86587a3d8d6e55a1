namespace eval latch {
    variable width 36.0
    variable lower 7.0
    variable upper 19.5
    variable columns {6.0 13.2 20.4 27.6}

    # data and hold pair collector buses above the upper row
    variable bus_n {1.6 3.1}
    variable bus_p {3.9 5.4}

    # loads under the VCC rail: R1 on Q, R2 on Q_N
    variable load_x {20.4 11.4}
}

# Via1 field from the collector strip of a device up to y. The strip's 1.85 um of
# Metal1 carries only 1.85 mA, so the collector current is lifted to Metal2 at once.
proc latch::collector_field {x y top} {
    slice::via_area 1 [expr {$x - 0.925}] [expr {$y + 1.01}] [expr {$x + 0.925}] $top
}

# base strip out to a 0.4 um column beside the device, run to y_end; side -1 left, 1 right
proc latch::base_column {x y side y_end} {
    set stub_inner [expr {$x + $side * 0.9}]
    set stub_outer [expr {$x + $side * 1.6}]
    slice::rect m1 [expr {min($stub_inner, $stub_outer)}] [expr {$y - 1.26}] \
        [expr {max($stub_inner, $stub_outer)}] [expr {$y - 1.02}]
    set centre [expr {$x + $side * 1.4}]
    slice::rect m1 [expr {$centre - 0.2}] [expr {min($y - 1.26, $y_end - 0.2)}] \
        [expr {$centre + 0.2}] [expr {max($y - 1.02, $y_end + 0.2)}]
    return $centre
}

# One latch body with its left edge at x0: Q1 to Q7, R1 to R3 with the given names.
# The caller takes its wires to the tracks from the ends that are returned:
#   clock  {x y} of the Metal2 ends for the Q5 and Q6 bases (Q5 takes CLK)
#   data   {x y} of the Metal3 ends for the Q1 and Q2 bases (Q1 takes D)
#   output {x y} of the Q end on Metal2 and the Q_N end on Metal3
#   riser  x of the Metal3 risers of R1 (Q) and R2 (Q_N), from the buses up to 36.5
proc latch::body {x0 names} {
    variable lower
    variable upper
    variable columns
    variable bus_n
    variable bus_p
    variable load_x
    lassign [lmap x $columns {expr {$x0 + $x}}] x1 x2 x3 x4
    set name [dict create]
    foreach device {Q1 Q2 Q3 Q4 Q5 Q6 Q7 R1 R2 R3} {
        dict set name $device [expr {[dict exists $names $device] ? [dict get $names $device] : $device}]
    }

    # devices: data and hold pairs above, clock pair and tail below
    foreach device {Q1 Q2 Q3 Q4} x [list $x1 $x2 $x3 $x4] {
        slice::npn [dict get $name $device] $x $upper
    }
    foreach device {Q5 Q7 Q6} x [list $x1 $x2 $x3] {
        slice::npn [dict get $name $device] $x $lower
        slice::npn_tie_down $x $lower
    }

    # upper rings tie down onto the lower rings, Q4 onto the ptap strip
    foreach x [list $x1 $x2 $x3] {
        slice::npn_tie_between $x $lower $upper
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
    set r3 [slice::rppd [dict get $name R3] 3.2 2.2 $x4 [expr {$lower + 0.6}]]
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

    # outputs on pair wires to their drops right of Q4
    set half [expr {[slice::get pair wire] / 2.0}]
    set drop_p [expr {$x0 + 31.6}]
    set drop_n [expr {$x0 + 32.4}]
    slice::rect m2 [expr {$x4 + 0.925}] [expr {$y_p - $half}] [expr {$drop_p + 0.2}] [expr {$y_p + $half}]
    slice::rect m3 [expr {$x3 + 0.925}] [expr {$y_n - $half}] [expr {$drop_n + 0.2}] [expr {$y_n + $half}]

    # Data inputs on Metal3 under the upper row, ends left of Q1. Their drops keep
    # 0.8 um from the clock drops, which run beside them for 11 um.
    set data {}
    foreach x [list $x1 $x2] y [list [expr {$upper - 3.8}] [expr {$upper - 4.6}]] \
            drop [list [expr {$x0 + 4.4}] [expr {$x0 + 3.6}]] {
        set column [base_column $x $upper -1 $y]
        slice::via 1 $column $y
        slice::via 2 $column $y
        slice::rect m3 [expr {$drop - 0.2}] [expr {$y - 0.2}] [expr {$column + 0.2}] [expr {$y + 0.2}]
        lappend data [list $drop $y]
    }

    # clock inputs on Metal2 under the lower row, ends left of Q5
    set clock {}
    foreach x [list $x1 $x3] y [list [expr {$lower - 3.8}] [expr {$lower - 4.6}]] \
            drop [list [expr {$x0 + 2.4}] [expr {$x0 + 1.6}]] {
        set column [base_column $x $lower -1 $y]
        slice::via 1 $column $y
        slice::rect m2 [expr {$drop - 0.2}] [expr {$y - 0.2}] [expr {$column + 0.2}] [expr {$y + 0.2}]
        lappend clock [list $drop $y]
    }

    # loads under the VCC rail, Metal3 risers down to the buses
    lassign [lmap x $load_x {expr {$x0 + $x}}] xr1 xr2
    set r1 [slice::rppd [dict get $name R1] 3.4 1.72 $xr1 37.5]
    set r2 [slice::rppd [dict get $name R2] 3.4 1.72 $xr2 37.5]
    foreach load [list $r1 $r2] x [list $xr1 $xr2] bottom [list [lindex $bus_p 0] [lindex $bus_n 0]] {
        slice::via_area 2 [expr {$x - 1.5}] 35.3 [expr {$x + 1.5}] 36.5
        slice::rect m3 [expr {$x - 0.75}] [expr {$upper + $bottom}] [expr {$x + 0.75}] 36.5
        lassign [dict get $load top_m1] rx1 ry1 rx2 ry2
        slice::rect m1 $rx1 $ry1 $rx2 41.7
        slice::stack 1 7 $x 40.6 2.2
    }
    slice::via_area 2 [expr {$xr1 - 0.75}] [expr {$upper + [lindex $bus_p 0]}] \
        [expr {$xr1 + 0.75}] [expr {$upper + [lindex $bus_p 1]}]

    return [dict create clock $clock data $data \
        output [list [list $drop_p $y_p] [list $drop_n $y_n]] riser [list $xr1 $xr2]]
}

# Metal3 from a Metal3 end at x y up or down to a track wire, via at the track
proc latch::riser_to_track {x y index side} {
    set track [slice::track_y $index $side]
    slice::rect m3 [expr {$x - 0.2}] [expr {min($y, $track) - 0.2}] [expr {$x + 0.2}] [expr {max($y, $track) + 0.2}]
    slice::via 2 $x $track
}

# the output pair from its ends onto both wires of a through track, out to x_end
proc latch::outputs_to_track {ends index x_end} {
    set half [expr {[slice::get pair wire] / 2.0}]
    lassign [dict get $ends output] q q_n
    lassign $q x y
    slice::drop_to_track $x $y $index 0
    slice::track_wire $index 0 [expr {$x - 0.2}] $x_end
    lassign $q_n x y
    slice::rect m3 [expr {$x - 0.2}] [expr {$y - $half}] [expr {$x + 0.2}] [slice::track_y $index 1]
    slice::via 2 $x [slice::track_y $index 1]
    slice::track_wire $index 1 [expr {$x - 0.2}] $x_end
}
