namespace eval wave {}
source [file join [file dirname [file normalize [info script]]] config.tcl]

# wrdata text with wr_singlescale and wr_vecnames; every sample time must increase
proc wave::parse {text {source wrdata}} {
    return [ngspice::wrdata $text $source error]
}

proc wave::load {path} {
    return [parse [ngspice::slurp $path] $path]
}

proc wave::column {wave name} {
    return [ngspice::column $wave $name]
}

# samples from one instant to another
proc wave::window {wave from to} {
    set times [column $wave time]
    set first [lsearch -sorted -real -bisect $times $from]
    set last [lsearch -sorted -real -bisect $times $to]
    if {$first < 0 || $last >= [llength $times] - 1 && [lindex $times end] < $to} {
        error "window $from to $to lies outside the waveform"
    }
    if {[lindex $times $first] < $from} {
        incr first
    }
    if {$last - $first < 1} {
        error "window $from to $to holds fewer than two samples"
    }
    set result [dict create]
    dict for {name values} $wave {
        dict set result $name [lrange $values $first $last]
    }
    return $result
}

proc wave::difference {first second} {
    set result {}
    foreach a $first b $second {
        lappend result [expr {$a - $b}]
    }
    return $result
}

# first crossing of a level after a time, by linear interpolation
proc wave::crossing {times values level direction {after -Inf}} {
    set count [llength $times]
    for {set i 1} {$i < $count} {incr i} {
        set t1 [lindex $times $i]
        if {$t1 <= $after} continue
        set v0 [expr {[lindex $values $i-1] - $level}]
        set v1 [expr {[lindex $values $i] - $level}]
        set rising [expr {$v0 < 0 && $v1 >= 0}]
        set falling [expr {$v0 > 0 && $v1 <= 0}]
        if {($direction eq "rise" && $rising) || ($direction eq "fall" && $falling)
            || ($direction eq "either" && ($rising || $falling))} {
            set t0 [lindex $times $i-1]
            set time [expr {$t0 + ($t1 - $t0) * $v0 / ($v0 - $v1)}]
            if {$time > $after} {
                return $time
            }
        }
    }
    error "no $direction crossing of $level after $after"
}

# last crossing of a level before a time
proc wave::crossing_before {times values level direction before} {
    set found ""
    set after -Inf
    while {![catch {crossing $times $values $level $direction $after} time] && $time < $before} {
        set found $time
        set after $time
    }
    if {$found eq ""} {
        error "no $direction crossing of $level before $before"
    }
    return $found
}

# the pair's edge: where its two wires cross
proc wave::pair_edge {wave positive negative direction {after -Inf}} {
    set diff [difference [column $wave $positive] [column $wave $negative]]
    return [crossing [column $wave time] $diff 0 $direction $after]
}

# 20 to 80 percent of the differential swing, from its settled start to its settled end
proc wave::pair_slew {wave positive negative direction {lower 0.2} {upper 0.8}} {
    set times [column $wave time]
    set diff [difference [column $wave $positive] [column $wave $negative]]
    set start [lindex $diff 0]
    set end [lindex $diff end]
    if {($direction eq "rise") != ($end > $start)} {
        error "$positive/$negative does not $direction from [format %.4g $start] V to [format %.4g $end] V"
    }
    set middle [crossing $times $diff [expr {($start + $end) / 2.0}] $direction]
    set low [expr {$start + $lower * ($end - $start)}]
    set high [expr {$start + $upper * ($end - $start)}]
    set first [crossing_before $times $diff $low $direction $middle]
    set last [crossing $times $diff $high $direction $middle]
    return [expr {$last - $first}]
}

# integral of a signal beyond its level before and after an instant
proc wave::excess {times values instant} {
    set count [llength $times]
    if {$count < 2} {
        error "excess needs two samples"
    }
    if {$instant <= [lindex $times 0] || $instant >= [lindex $times end]} {
        error "instant $instant lies outside the waveform"
    }
    set before [lindex $values 0]
    set after [lindex $values end]
    set total 0.0
    for {set i 1} {$i < $count} {incr i} {
        set t0 [lindex $times $i-1]
        set t1 [lindex $times $i]
        set total [expr {$total + ($t1 - $t0) * ([lindex $values $i-1] + [lindex $values $i]) / 2.0}]
    }
    set static [expr {$before * ($instant - [lindex $times 0]) + $after * ([lindex $times end] - $instant)}]
    return [expr {$total - $static}]
}

# value of a pair at an instant, interpolated
proc wave::pair_value {wave positive negative instant} {
    set times [column $wave time]
    set diff [difference [column $wave $positive] [column $wave $negative]]
    if {$instant < [lindex $times 0] || $instant > [lindex $times end]} {
        error "instant $instant lies outside the waveform"
    }
    set count [llength $times]
    for {set i 1} {$i < $count} {incr i} {
        set t1 [lindex $times $i]
        if {$t1 >= $instant} {
            set t0 [lindex $times $i-1]
            set v0 [lindex $diff $i-1]
            set v1 [lindex $diff $i]
            return [expr {$v0 + ($v1 - $v0) * ($instant - $t0) / ($t1 - $t0)}]
        }
    }
}

# least share of its starting differential that a pair keeps over a run
proc wave::pair_retained {wave positive negative} {
    set diff [difference [column $wave $positive] [column $wave $negative]]
    set start [lindex $diff 0]
    if {$start == 0} {
        error "$positive/$negative starts at zero"
    }
    set least 1.0
    foreach value $diff {
        set least [expr {min($least, $value / $start)}]
    }
    return $least
}

# stored value of a pair: 1, 0, or unresolved within the band around zero
proc wave::stored {wave positive negative instant swing {band 0.5}} {
    set value [pair_value $wave $positive $negative $instant]
    if {$value >= $band * $swing} {
        return 1
    }
    if {$value <= -$band * $swing} {
        return 0
    }
    return unresolved
}
