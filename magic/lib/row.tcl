namespace eval row {}

# slice width as its generator declared it in its lef
proc row::lef_width {cell} {
    set path [file join $slice::build lef $cell.lef]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp {SIZE\s+(\S+)\s+BY} $text -> width]} {
        error "no SIZE in $path"
    }
    return $width
}

# Slices side by side from x = 0, no flips; order is a list of instance and cell.
# The built slices' .mag files do not carry the rppd cells, so the raw gds is read
# instead, readonly like the kit cells, and copied unchanged into the row's gds.
proc row::place {name order} {
    set widths {}
    foreach cell [lsort -unique [dict values $order]] {
        dict set widths $cell [lef_width $cell]
    }
    slice::read_kit
    gds noduplicates true
    foreach cell [lsort -unique [dict values $order]] {
        gds read [file join $slice::build mag $cell.gds]
    }

    load $name
    select top cell
    erase *
    set x 0.0
    foreach {instance cell} $order {
        box [slice::fmt $x] 0 [slice::fmt $x] 0
        getcell $cell child 0 0
        identify $instance
        set x [expr {$x + [dict get $widths $cell]}]
    }
    set slice::cell $name
    set slice::width $x
    return $x
}

# a port on a top-cell copy of a track end at the left (0) or right (1) edge
proc row::track_pin {pin index side edge class} {
    set half [expr {[slice::get pair wire] / 2.0}]
    set y [slice::track_y $index $side]
    set x1 [expr {$edge ? $slice::width - 0.3 : 0}]
    slice::rect m2 $x1 [expr {$y - $half}] [expr {$x1 + 0.3}] [expr {$y + $half}]
    slice::pin $pin m2 $x1 [expr {$y - $half}] [expr {$x1 + 0.3}] [expr {$y + $half}] signal $class
}

# VB, VCC and VEE ports over the whole row
proc row::supply_pins {} {
    set half [expr {[slice::get vb width] / 2.0}]
    slice::rect [slice::get vb layer] 0 [expr {[slice::get vb centre] - $half}] 0.3 [expr {[slice::get vb centre] + $half}]
    set width $slice::width
    slice::rect m7 0 [slice::get vcc bottom] $width [slice::get vcc top]
    slice::rect m6 0 [slice::get vee bottom] $width [slice::get vee top]
    slice::supply_pins inout
}

# pins of a chain of dividers: A on the left of track 1, the last divider's I and Q on the right
proc row::chain_pins {} {
    foreach pin {A A_N} side {0 1} {
        track_pin $pin 1 $side 0 input
    }
    foreach pin {I I_N Q Q_N} index {1 1 2 2} side {0 1 0 1} {
        track_pin $pin $index $side 1 output
    }
    supply_pins
}
