source [file join [file dirname [info script]] lib slice.tcl]
source [file join [file dirname [info script]] lib latch.tcl]

set drive [slice::drive_of cml_div2 {2 4}]

set half [expr {[slice::get pair wire] / 2.0}]

if {$drive == 2} {
    set width [expr {2 * $latch::width}]

    slice::read_kit
    slice::begin cml_div2_$drive $width {1.0 1.1 2.0 2.1 3.0 3.1}

    # master open while CLK is low, slave while CLK is high
    set names(master) {}
    set names(slave) {}
    foreach device {Q1 Q2 Q3 Q4 Q5 Q6 Q7 R1 R2 R3} {
        set index [string range $device 1 end]
        lappend names(master) $device [string index $device 0]M$index
        lappend names(slave) $device [string index $device 0]S$index
    }
    set master [latch::body 0.0 $names(master)]
    set slave [latch::body $latch::width $names(slave)]

    # clock on track 1 from the left edge to the slave's drops; the master's clock pair is crossed
    foreach end [dict get $master clock] side {1 0} {
        lassign $end x y
        slice::drop_to_track $x $y 1 $side
    }
    foreach end [dict get $slave clock] side {0 1} {
        lassign $end x y
        slice::drop_to_track $x $y 1 $side
    }
    set clock_end [expr {[lindex [dict get $slave clock] 0 0] + 0.2}]
    foreach side {0 1} {
        slice::track_wire 1 $side 0 $clock_end
    }

    # master output on track 2, into the slave's data pair and out to the right edge as Q
    latch::outputs_to_track $master 2 $width
    foreach end [dict get $slave data] side {0 1} {
        lassign $end x y
        latch::riser_to_track $x $y 2 $side
    }

    # slave output on track 1 to the right edge as I
    latch::outputs_to_track $slave 1 $width

    # feedback on track 3, taken off the slave's load risers: I_N into the master's D, I into D_N
    lassign [dict get $slave riser] riser_i riser_i_n
    slice::via 2 $riser_i_n [slice::track_y 3 0]
    slice::via 2 $riser_i [slice::track_y 3 1]
    foreach end [dict get $master data] side {0 1} riser [list $riser_i_n $riser_i] {
        lassign $end x y
        latch::riser_to_track $x $y 3 $side
        slice::track_wire 3 $side [expr {$x - 0.2}] [expr {$riser + 0.2}]
    }

} else {
    set width [dict get $latch::divider4 width]

    slice::read_kit
    slice::begin cml_div2_$drive $width {1.0 1.1 2.0 2.1 3.0 3.1 4.0 4.1}

    # Master on the left, slave mirrored on the right, output columns of both in the
    # middle; the slave's I_N columns face the master's Q columns, which feed them.
    lassign [dict get $latch::divider4 master] x0 direction
    set master [latch::body4 $x0 $direction [latch::names4 M] 0 xmaster_]
    lassign [dict get $latch::divider4 slave] x0 direction
    set slave [latch::body4 $x0 $direction [latch::names4 S] 1 xslave_]

    # clock from the left edge; the master's clock pair is crossed
    set bases [lmap base [dict get $master clock] {
        lassign $base x wire
        list $x [dict get {CLK CLK_N CLK_N CLK} $wire]
    }]
    latch::clock4 [concat $bases [dict get $slave clock]] $width 0

    # Metal4 wires from the output risers to the other latch's data buses and to the
    # right edge, each net 3.2 um from the next and 6.4 um from its complement
    set master_risers [dict get $master riser]
    set slave_risers [dict get $slave riser]
    set edge [dict create I {22.4 90.8 1 0} Q {25.6 89.2 2 0} I_N {28.8 90.0 1 1} Q_N {32.0 91.6 2 1}]
    set taps [dict create I [dict get $slave_risers Q] I_N [dict get $slave_risers Q_N] \
        Q [dict get $master_risers Q] Q_N [dict get $master_risers Q_N]]
    set spots [dict create I [dict get $master data D_N] I_N [dict get $master data D] \
        Q [dict get $slave data D] Q_N [dict get $slave data D_N]]
    dict for {net route} $edge {
        lassign $route y x_join index side
        latch::wire4 $y [dict get $taps $net] [list [dict get $spots $net]] $x_join
        latch::join4 $x_join $y $index $side $width
    }
}

# pins
foreach pin {CLK CLK_N} side {0 1} {
    set y [slice::track_y 1 $side]
    slice::pin $pin m2 0 [expr {$y - $half}] 0.3 [expr {$y + $half}] signal input
}
foreach pin {I I_N Q Q_N} index {1 1 2 2} side {0 1 0 1} {
    set y [slice::track_y $index $side]
    slice::pin $pin m2 [expr {$width - 0.3}] [expr {$y - $half}] $width [expr {$y + $half}] signal output
}
slice::supply_pins inout

slice::finish
quit -noprompt
