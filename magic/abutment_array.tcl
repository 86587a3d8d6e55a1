source [file join [file dirname [info script]] lib slice.tcl]

# every ordered pair of slices meets once; the one follower ahead of the latches
# keeps their clocks at L1
set order {
    bias1 cml_bias_2 bias2 cml_bias_2 ef1 cml_ef_2 latch1 cml_latch_2 latch2 cml_latch_2
    bias3 cml_bias_2 latch3 cml_latch_2 ef2 cml_ef_2 ef3 cml_ef_2 bias4 cml_bias_2
}

# slice widths as each generator declared them in its lef
proc lef_width {cell} {
    set path [file join $slice::build lef $cell.lef]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp {SIZE\s+(\S+)\s+BY} $text -> width]} {
        error "no SIZE in $path"
    }
    return $width
}
set widths {}
foreach cell [lsort -unique [dict values $order]] {
    dict set widths $cell [lef_width $cell]
}

# built slices, read as they were written
# their .mag files do not carry the rppd cells, so the raw gds is read instead,
# readonly like the kit cells, and copied unchanged into the array's gds
slice::read_kit
gds noduplicates true
foreach cell [lsort -unique [dict values $order]] {
    gds read [file join $slice::build mag $cell.gds]
}

# slices side by side, no flips
load abutment_array
select top cell
erase *
set x 0.0
foreach {name cell} $order {
    set place($name) $x
    box [slice::fmt $x] 0 [slice::fmt $x] 0
    getcell $cell child 0 0
    identify $name
    set x [expr {$x + [dict get $widths $cell]}]
}
set slice::cell abutment_array
set slice::width $x

# ports on top-cell copies of the track ends at the array edges
set half [expr {[slice::get pair wire] / 2.0}]
foreach input {A A_N D D_N} output {Y Y_N Q Q_N} index {1 1 2 2} side {0 1 0 1} {
    set y [slice::track_y $index $side]
    slice::rect m2 0 [expr {$y - $half}] 0.3 [expr {$y + $half}]
    slice::pin $input m2 0 [expr {$y - $half}] 0.3 [expr {$y + $half}] signal input
    slice::rect m2 [expr {$x - 0.3}] [expr {$y - $half}] $x [expr {$y + $half}]
    slice::pin $output m2 [expr {$x - 0.3}] [expr {$y - $half}] $x [expr {$y + $half}] signal output
}

set half [expr {[slice::get vb width] / 2.0}]
slice::rect [slice::get vb layer] 0 [expr {[slice::get vb centre] - $half}] 0.3 [expr {[slice::get vb centre] + $half}]
slice::vb_pin inout
slice::rect m7 0 [slice::get vcc bottom] $x [slice::get vcc top]
slice::pin VCC m7 0 [slice::get vcc bottom] $x [slice::get vcc top] power inout
slice::rect m6 0 [slice::get vee bottom] $x [slice::get vee top]
slice::pin VEE m6 0 [slice::get vee bottom] $x [slice::get vee top] ground inout

slice::finish
quit -noprompt
