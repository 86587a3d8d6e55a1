namespace eval measure {}

# a pair's edge and the output's answer in one run, times in ps
proc measure::arc {wave input output direction sense instant} {
    lassign $input wire complement
    lassign $output true false
    set in [wave::pair_edge $wave $wire $complement $direction [expr {$instant - 1.0}]]
    set answer [expr {$sense eq "negative_unate" ? [opposite $direction] : $direction}]
    set out [wave::pair_edge $wave $true $false $answer $in]
    return [list [expr {$out - $in}] [wave::pair_slew $wave $true $false $answer]]
}

proc measure::opposite {direction} {
    return [dict get {rise fall fall rise} $direction]
}

# charge into one wire over an edge, as a capacitance in fF (ps and V in, A current)
proc measure::capacitance {wave wire instant} {
    set times [wave::column $wave time]
    set volts [wave::column $wave $wire]
    set step [expr {[lindex $volts end] - [lindex $volts 0]}]
    if {abs($step) < 1e-3} {
        error "$wire does not move in its window"
    }
    set current [lmap i [wave::column $wave i($wire)] {expr {-$i}}]
    set charge [wave::excess $times $current $instant]
    return [expr {$charge / $step * 1e3}]
}

# energy from the cell's supply beyond its static power, fJ
proc measure::energy {wave vdd instant} {
    set power [lmap i [wave::column $wave i(vcc)] {expr {-$vdd * $i}}]
    return [expr {[wave::excess [wave::column $wave time] $power $instant] * 1e3}]
}

# static power at the end of a run, uW
proc measure::static_power {wave vdd} {
    return [expr {-$vdd * [lindex [wave::column $wave i(vcc)] end] * 1e6}]
}

proc measure::largest {values} {
    if {[llength $values] == 0} {
        error "no values to pick the largest from"
    }
    set best [lindex $values 0]
    foreach value $values {
        if {$value > $best} {
            set best $value
        }
    }
    return $best
}

# pass boundary of outcomes over an offset: failing below, passing above
proc measure::boundary {outcomes} {
    set sorted [lsort -real -index 0 $outcomes]
    set last_fail ""
    set first_pass ""
    foreach item $sorted {
        lassign $item offset passed
        if {!$passed} {
            if {$first_pass ne ""} {
                error "outcomes are not monotonic: fails at $offset ps above a pass at $first_pass ps"
            }
            set last_fail $offset
        } elseif {$first_pass eq ""} {
            set first_pass $offset
        }
    }
    if {$first_pass eq ""} {
        error "no offset passes up to [lindex $sorted end 0] ps"
    }
    if {$last_fail eq ""} {
        error "no offset fails down to [lindex $sorted 0 0] ps"
    }
    return [list $last_fail $first_pass]
}

# offsets strictly between two, evenly spaced
proc measure::between {low high count} {
    set step [expr {($high - $low) / double($count + 1)}]
    set offsets {}
    for {set i 1} {$i <= $count} {incr i} {
        lappend offsets [expr {$low + $i * $step}]
    }
    return $offsets
}

# bilinear interpolation in a table of rows by the first index
proc measure::interpolate {rows first second x y} {
    lassign [bracket $first $x] i u
    lassign [bracket $second $y] j v
    set a [lindex $rows $i $j]
    set b [lindex $rows $i [expr {$j + 1}]]
    set c [lindex $rows [expr {$i + 1}] $j]
    set d [lindex $rows [expr {$i + 1}] [expr {$j + 1}]]
    return [expr {(1 - $u) * ((1 - $v) * $a + $v * $b) + $u * ((1 - $v) * $c + $v * $d)}]
}

# the interval of an index that holds a value, and the share of the way across it
proc measure::bracket {index value} {
    if {[llength $index] < 2} {
        error "an index needs two points"
    }
    if {$value < [lindex $index 0] || $value > [lindex $index end]} {
        error "$value lies outside the index $index"
    }
    for {set i 0} {$i < [llength $index] - 2} {incr i} {
        if {$value <= [lindex $index [expr {$i + 1}]]} break
    }
    set low [lindex $index $i]
    set high [lindex $index [expr {$i + 1}]]
    if {$high <= $low} {
        error "index $index does not increase"
    }
    return [list $i [expr {($value - $low) / double($high - $low)}]]
}

# agreement within a percentage or an absolute amount, whichever is larger
proc measure::within {expected measured percent absolute} {
    set allowed [expr {max(abs($expected) * $percent / 100.0, $absolute)}]
    return [expr {abs($measured - $expected) <= $allowed}]
}
