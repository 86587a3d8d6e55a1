# tclsh char/characterise.tcl CORNER CELL PART OUTFILE

namespace eval characterise {
    variable here [file dirname [file normalize [info script]]]
    variable lead 20.0
    variable gap 60.0
    variable settle 150.0
    variable step 0.5
    variable electrical 60.0
    variable hold_settle 100.0
    variable retained [expr {1 / 3.0}]
    variable tolerance {5.0 0.5}
}
source [file join $characterise::here simulate.tcl]
source [file join $characterise::here measure.tcl]

# a straight ramp whose 20 to 80 percent time is the slew
proc characterise::ramp {slew} {
    return [expr {$slew / 0.6}]
}

proc characterise::run {drives load stop} {
    variable step
    return [dict create drives $drives load $load stop $stop step $step]
}

# buffer: one input pair switches to a value
proc characterise::buffer_run {plan slew load value} {
    variable lead
    variable settle
    set ramp [ramp $slew]
    set edge [expr {$lead + $ramp / 2.0}]
    set wire [lindex [dict get $plan pairs] 0 0]
    set drives [dict create $wire [list [expr {!$value}] [list [list $edge $value]] $ramp]]
    return [list [run $drives $load [expr {$edge + $ramp / 2.0 + $settle}]] $edge]
}

# latch, transparent: data switches to a value with the clock high
proc characterise::data_run {plan slew load value} {
    variable lead
    variable settle
    set ramp [ramp $slew]
    set edge [expr {$lead + $ramp / 2.0}]
    set drives [dict create \
        [dict get $plan data] [list [expr {!$value}] [list [list $edge $value]] $ramp] \
        [dict get $plan enable] [list 1 {} $ramp]]
    return [list [run $drives $load [expr {$edge + $ramp / 2.0 + $settle}]] [list data $edge]]
}

# latch, opening: the clock closes, data switches, and the clock opens on it
proc characterise::clock_run {plan slew load value} {
    variable lead
    variable gap
    variable settle
    set ramp [ramp $slew]
    set close [expr {$lead + $ramp / 2.0}]
    set change [expr {$close + $ramp + $gap}]
    set open [expr {$change + $ramp + $gap}]
    set drives [dict create \
        [dict get $plan data] [list [expr {!$value}] [list [list $change $value]] $ramp] \
        [dict get $plan enable] [list 1 [list [list $close 0] [list $open 1]] $ramp]]
    return [list [run $drives $load [expr {$open + $ramp / 2.0 + $settle}]] \
        [list close $close change $change open $open]]
}

# latch, closing: data switches to a value at an offset from the closing clock
# crossing, negative before it
proc characterise::closing_run {plan clock_slew data_slew value offset reach load} {
    variable lead
    variable hold_settle
    set clock_ramp [ramp $clock_slew]
    set data_ramp [ramp $data_slew]
    set close [expr {$lead + $clock_ramp + $data_ramp + $reach}]
    set change [expr {$close + $offset}]
    set drives [dict create \
        [dict get $plan data] [list [expr {!$value}] [list [list $change $value]] $data_ramp] \
        [dict get $plan enable] [list 1 [list [list $close 0]] $clock_ramp]]
    set stop [expr {max($close + $clock_ramp / 2.0, $change + $data_ramp / 2.0) + $hold_settle}]
    return [run $drives $load $stop]
}

# the stretch of a run from shortly before one edge to shortly before the next
proc characterise::around {wave edge next ramp} {
    variable lead
    set margin [expr {$ramp / 2.0 + $lead / 2.0}]
    set end [lindex [wave::column $wave time] end]
    return [wave::window $wave [expr {$edge - $margin}] [expr {$next < $end ? $next - $margin : $end}]]
}

# supply energy of one edge over the electrical transient only: the tail current
# keeps relaxing for nanoseconds after an edge (self-heating), and that drift
# belongs to the static power of the new state
proc characterise::switching {wave edge ramp vdd} {
    variable lead
    variable electrical
    set window [wave::window $wave [expr {$edge - $ramp / 2.0 - $lead / 2.0}] \
        [expr {$edge + $ramp / 2.0 + $electrical}]]
    return [measure::energy $window $vdd $edge]
}

# every grid point, then the midpoints of each axis across the middle of the other
proc characterise::points {plan} {
    set slews [dict get $plan slews]
    set loads [dict get $plan loads]
    set points {}
    foreach slew $slews {
        foreach load $loads {
            lappend points [list $slew $load]
        }
    }
    set middle_slew [lindex $slews [expr {[llength $slews] / 2}]]
    set middle_load [lindex $loads [expr {[llength $loads] / 2}]]
    foreach low [lrange $slews 0 end-1] high [lrange $slews 1 end] {
        lappend points [list [expr {($low + $high) / 2.0}] $middle_load]
    }
    foreach low [lrange $loads 0 end-1] high [lrange $loads 1 end] {
        lappend points [list $middle_slew [expr {($low + $high) / 2.0}]]
    }
    return $points
}

# delays and slews between grid points must follow from the tables
proc characterise::interpolation_check {plan points tables event} {
    variable tolerance
    set slews [dict get $plan slews]
    set loads [dict get $plan loads]
    dict for {point figures} $points {
        lassign [split $point ,] slew load
        if {$slew in $slews && $load in $loads} continue
        foreach key {delay slew} {
            set table [measure::interpolate [dict get $tables $key] $slews $loads $slew $load]
            set measured [dict get $figures $key]
            if {![measure::within $table $measured {*}$tolerance]} {
                error "$event: $key at slew $slew ps and load $load fF is [format %.3f $measured] ps,\
                    and the tables give [format %.3f $table] ps; the grid needs a point there"
            }
        }
    }
}

# one figure of an event as a table: rows by slew, columns by load
proc characterise::grid {plan points key} {
    set rows {}
    foreach slew [dict get $plan slews] {
        set row {}
        foreach load [dict get $plan loads] {
            lappend row [dict get $points $slew,$load $key]
        }
        lappend rows $row
    }
    return $rows
}

proc characterise::halve {rows} {
    return [lmap row $rows {lmap value $row {expr {$value / 2.0}}}]
}

# buffer tables, capacitance and leakage
proc characterise::buffer {context dir} {
    set plan [dict get $context plan]
    set vdd [dict get $context vdd]
    set input [lindex [dict get $plan pairs] 0]
    set output [lindex [dict get $plan outputs] 0]

    set runs {}
    set edges {}
    foreach point [points $plan] {
        lassign $point slew load
        foreach value {1 0} {
            lassign [buffer_run $plan $slew $load $value] run edge
            lappend runs $run
            lappend edges $edge
        }
    }
    set waves [simulate::run $context $dir tables $runs]

    set events [dict create 1 {} 0 {}]
    set charges [dict create]
    set power [dict create]
    set wire [lindex $input 0]
    set index 0
    foreach point [points $plan] {
        lassign $point slew load
        foreach value {1 0} {
            try {
                set wave [lindex $waves $index]
                set edge [lindex $edges $index]
                incr index
                set direction [expr {$value ? "rise" : "fall"}]
                lassign [measure::arc $wave $input $output $direction positive_unate $edge] delay slew_out
                dict set events $value $slew,$load [dict create delay $delay slew $slew_out \
                    energy [switching $wave $edge [ramp $slew] $vdd]]
                foreach pin $input {
                    dict lappend charges $pin [measure::capacitance $wave $pin $edge]
                }
                set state [state $plan [list [expr {$value ? $wire : "!$wire"}]]]
                if {![dict exists $power $state]} {
                    dict set power $state [measure::static_power $wave $vdd]
                }
            } on error message {
                error "[lindex $input 0] to $value at slew $slew ps and load $load fF: $message"
            }
        }
    }

    set tables [dict create]
    foreach value {1 0} {
        foreach key {delay slew energy} {
            dict set tables $value $key [grid $plan [dict get $events $value] $key]
        }
    }

    foreach value {1 0} {
        interpolation_check $plan [dict get $events $value] [dict get $tables $value] "[lindex $input 0] to $value"
    }

    lassign $input wire complement
    lassign $output true false
    set arcs [list \
        [wire_arc $true $wire positive_unate combinational [dict get $tables 1] [dict get $tables 0]] \
        [wire_arc $false $complement positive_unate combinational [dict get $tables 0] [dict get $tables 1]]]
    set leakage {}
    dict for {state value} $power {
        lappend leakage [list $state $value]
    }
    return [dict create arcs $arcs constraints {} leakage $leakage \
        capacitance [dict map {wire values} $charges {measure::largest $values}]]
}

# one wire's arc from the events that make it rise and fall; both wires
# of the output pair switch on every event, so each carries half its energy
proc characterise::wire_arc {pin related sense type rising falling} {
    return [dict create pin $pin related $related sense $sense type $type \
        cell_rise [dict get $rising delay] rise_transition [dict get $rising slew] \
        cell_fall [dict get $falling delay] fall_transition [dict get $falling slew] \
        rise_power [halve [dict get $rising energy]] fall_power [halve [dict get $falling energy]]]
}

# latch tables, capacitance and leakage
proc characterise::latch {context dir} {
    set plan [dict get $context plan]
    set vdd [dict get $context vdd]
    set data [dict get $plan data]
    set enable [dict get $plan enable]
    set data_pair [pair_of $plan $data]
    set clock_pair [pair_of $plan $enable]
    set output [lindex [dict get $plan outputs] 0]

    set runs {}
    set marks {}
    foreach point [points $plan] {
        lassign $point slew load
        foreach value {1 0} {
            foreach maker {data_run clock_run} {
                lassign [$maker $plan $slew $load $value] run mark
                lappend runs $run
                lappend marks $mark
            }
        }
    }
    set waves [simulate::run $context $dir tables $runs]

    set events [dict create]
    set charges [dict create]
    set power [dict create]
    set index 0
    foreach point [points $plan] {
        lassign $point slew load
        foreach value {1 0} {
            try {
                set direction [expr {$value ? "rise" : "fall"}]
                set ramp [ramp $slew]

                # transparent
                set wave [lindex $waves $index]
                set edge [dict get [lindex $marks $index] data]
                incr index
                lassign [measure::arc $wave $data_pair $output $direction positive_unate $edge] delay slew_out
                dict set events data$value $slew,$load [dict create delay $delay slew $slew_out \
                    energy [switching $wave $edge $ramp $vdd]]
                foreach wire $data_pair {
                    dict lappend charges $wire [measure::capacitance $wave $wire $edge]
                }
                set state [state $plan [list $enable [expr {$value ? $data : "!$data"}]]]
                if {![dict exists $power $state]} {
                    dict set power $state [measure::static_power $wave $vdd]
                }

                # closing, change while closed, opening
                set wave [lindex $waves $index]
                set mark [lindex $marks $index]
                incr index
                set close [dict get $mark close]
                set change [dict get $mark change]
                set open [dict get $mark open]
                set closed [around $wave $close $change $ramp]
                set changed [around $wave $change $open $ramp]
                set opened [around $wave $open [lindex [wave::column $wave time] end] $ramp]
                set clock_edge [wave::pair_edge $opened {*}$clock_pair rise]
                set answer [wave::pair_edge $opened {*}$output $direction $clock_edge]
                dict set events clock$value $slew,$load [dict create delay [expr {$answer - $clock_edge}] \
                    slew [wave::pair_slew $opened {*}$output $direction] \
                    energy [switching $wave $open $ramp $vdd]]
                foreach wire $clock_pair {
                    dict lappend charges $wire [measure::capacitance $closed $wire $close] \
                        [measure::capacitance $opened $wire $open]
                }
                foreach wire $data_pair {
                    dict lappend charges $wire [measure::capacitance $changed $wire $change]
                }
                set state [state $plan [list !$enable [expr {$value ? "!$data" : $data}]]]
                if {![dict exists $power $state]} {
                    dict set power $state [measure::static_power $closed $vdd]
                }
            } on error message {
                error "$data to $value at slew $slew ps and load $load fF: $message"
            }
        }
    }

    set tables [dict create]
    foreach event [dict keys $events] {
        foreach key {delay slew energy} {
            dict set tables $event $key [grid $plan [dict get $events $event] $key]
        }
    }

    dict for {event points} $events {
        interpolation_check $plan $points [dict get $tables $event] $event
    }

    lassign $output true false
    set arcs [list \
        [wire_arc $true $data positive_unate combinational [dict get $tables data1] [dict get $tables data0]] \
        [wire_arc $false $data negative_unate combinational [dict get $tables data0] [dict get $tables data1]] \
        [wire_arc $true $enable non_unate rising_edge [dict get $tables clock1] [dict get $tables clock0]] \
        [wire_arc $false $enable non_unate rising_edge [dict get $tables clock0] [dict get $tables clock1]]]

    set leakage {}
    dict for {state value} $power {
        lappend leakage [list $state $value]
    }
    return [dict create arcs $arcs constraints {} leakage $leakage \
        capacitance [dict map {wire values} $charges {measure::largest $values}]]
}

# divider: from its start state the clock rises, falls, rises and falls, so that
# each output pair switches both ways
proc characterise::divider_run {plan slew load} {
    variable lead
    variable settle
    set ramp [ramp $slew]
    set edges {}
    set instant [expr {$lead + $ramp / 2.0}]
    foreach value {1 0 1 0} {
        lappend edges [list $instant $value]
        set instant [expr {$instant + $ramp + $settle}]
    }
    set drives [dict create [dict get $plan clock] [list 0 $edges $ramp]]
    set stop [expr {[lindex $edges end 0] + $ramp / 2.0 + $settle}]
    return [list [run $drives $load $stop] $edges]
}

# value of each output pair's true wire from the start levels
proc characterise::start_state {plan start} {
    set state [dict create]
    foreach pair [dict get $plan outputs] {
        lassign $pair true complement
        foreach wire $pair {
            if {![dict exists $start $wire]} {
                error "$wire has no start level"
            }
        }
        set difference [expr {[dict get $start $true] - [dict get $start $complement]}]
        if {$difference == 0} {
            error "$true and $complement start at one level"
        }
        dict set state $true [expr {$difference > 0}]
    }
    return $state
}

# the pair that a clock edge moves, the pair that holds, the direction of the
# move and the state after it: a rising clock passes the master's value on to
# the slave, and a falling clock passes the slave's complement on to the master
proc characterise::divider_step {plan state clock_value} {
    set slave [dict get $plan rising]
    set master [dict get $plan falling]
    if {$clock_value} {
        lassign [list $slave $master [dict get $state [lindex $master 0]]] moving holding value
    } else {
        lassign [list $master $slave [expr {![dict get $state [lindex $slave 0]]}]] moving holding value
    }
    set wire [lindex $moving 0]
    if {[dict get $state $wire] == $value} {
        error "a [expr {$clock_value ? "rising" : "falling"}] clock leaves $wire at $value"
    }
    dict set state $wire $value
    return [list $moving $holding [expr {$value ? "rise" : "fall"}] $state]
}

# delay and slew of the pair that a clock edge moves, while the other pair
# keeps a third of its differential
proc characterise::divider_edge {wave clock_pair moving holding direction clock_direction} {
    variable retained
    set clock_word [expr {$clock_direction eq "rise" ? "rising" : "falling"}]
    set clock_edge [wave::pair_edge $wave {*}$clock_pair $clock_direction]
    if {[catch {wave::pair_edge $wave {*}$moving $direction $clock_edge} answer]} {
        error "[join $moving /] does not $direction after a $clock_word clock"
    }
    set slew [wave::pair_slew $wave {*}$moving $direction]
    if {[wave::pair_retained $wave {*}$holding] < $retained} {
        error "[join $holding /] does not hold on a $clock_word clock"
    }
    return [list [expr {$answer - $clock_edge}] $slew]
}

# the largest static power seen in each state
proc characterise::leakage_states {samples} {
    set states [dict create]
    foreach sample $samples {
        lassign $sample state value
        dict lappend states $state $value
    }
    set leakage {}
    dict for {state values} $states {
        lappend leakage [list $state [measure::largest $values]]
    }
    return $leakage
}

# every edge of one divider run in order, each as {event delay slew energy},
# with the charge into each clock wire and the static power of each state
proc characterise::divider_events {plan start wave edges ramp vdd} {
    set clock [dict get $plan clock]
    set clock_pair [pair_of $plan $clock]
    set end [lindex [wave::column $wave time] end]
    set state $start
    set events {}
    set charges [dict create]
    set samples {}
    foreach edge $edges next [lrange $edges 1 end] {
        lassign $edge instant value
        set clock_direction [expr {$value ? "rise" : "fall"}]
        try {
            lassign [divider_step $plan $state $value] moving holding direction state
            set window [around $wave $instant [expr {$next eq "" ? $end : [lindex $next 0]}] $ramp]
            lassign [divider_edge $window $clock_pair $moving $holding $direction $clock_direction] delay slew
            lappend events [list "[lindex $moving 0] $direction" $delay $slew [switching $wave $instant $ramp $vdd]]
            foreach wire $clock_pair {
                dict lappend charges $wire [measure::capacitance $window $wire $instant]
            }
            lappend samples [list [state $plan [list [expr {$value ? $clock : "!$clock"}]]] \
                [measure::static_power $window $vdd]]
        } on error message {
            error "$clock $clock_direction at [format %.1f $instant] ps: $message"
        }
    }
    return [dict create events $events charges $charges samples $samples]
}

# divider tables, clock capacitance and leakage
proc characterise::divider {context dir} {
    set plan [dict get $context plan]
    set vdd [dict get $context vdd]
    set clock [dict get $plan clock]
    set start [start_state $plan [dict get $context start]]

    set runs {}
    set marks {}
    foreach point [points $plan] {
        lassign $point slew load
        lassign [divider_run $plan $slew $load] run edges
        lappend runs $run
        lappend marks $edges
    }
    set waves [simulate::run $context $dir tables $runs]

    set events [dict create]
    set charges [dict create]
    set samples {}
    foreach point [points $plan] wave $waves edges $marks {
        lassign $point slew load
        if {[catch {divider_events $plan $start $wave $edges [ramp $slew] $vdd} found]} {
            error "slew $slew ps and load $load fF: $found"
        }
        foreach event [dict get $found events] {
            lassign $event name delay slew_out energy
            dict set events $name $slew,$load [dict create delay $delay slew $slew_out energy $energy]
        }
        dict for {wire values} [dict get $found charges] {
            dict lappend charges $wire {*}$values
        }
        lappend samples {*}[dict get $found samples]
    }

    set tables [dict create]
    foreach pair {rising falling} {
        set wire [lindex [dict get $plan $pair] 0]
        foreach direction {rise fall} {
            set event "$wire $direction"
            if {![dict exists $events $event]} {
                error "no clock edge makes $wire $direction"
            }
            foreach key {delay slew energy} {
                dict set tables $event $key [grid $plan [dict get $events $event] $key]
            }
            interpolation_check $plan [dict get $events $event] [dict get $tables $event] "$clock to $event"
        }
    }

    set arcs {}
    foreach pair {rising falling} type {rising_edge falling_edge} {
        lassign [dict get $plan $pair] true false
        lappend arcs \
            [wire_arc $true $clock non_unate $type [dict get $tables "$true rise"] [dict get $tables "$true fall"]] \
            [wire_arc $false $clock non_unate $type [dict get $tables "$true fall"] [dict get $tables "$true rise"]]
    }
    return [dict create arcs $arcs constraints {} leakage [leakage_states $samples] \
        capacitance [dict map {wire values} $charges {measure::largest $values}]]
}

proc characterise::pair_of {plan wire} {
    foreach pair [dict get $plan pairs] {
        if {[lindex $pair 0] eq $wire} {
            return $pair
        }
    }
    error "$wire is not the true wire of a pair"
}

# a state of true wires, with each complement stated as well
proc characterise::state {plan terms} {
    set words {}
    foreach term $terms {
        set negated [string match !* $term]
        set wire [string trimleft $term !]
        set complement [lindex [pair_of $plan $wire] 1]
        lappend words $term [expr {$negated ? $complement : "!$complement"}]
    }
    return [join $words " & "]
}

# a closing run ends with the new value captured, the old one kept, or neither;
# the old value counts as kept only while the pair holds a third of its
# differential throughout, since data that moves just after the closing edge
# still pushes the outputs most of the way over
proc characterise::outcome {wave output value} {
    variable retained
    set swing [expr {abs([wave::pair_value $wave {*}$output 0])}]
    set end [lindex [wave::column $wave time] end]
    set stored [wave::stored $wave {*}$output $end $swing]
    if {$stored eq $value} {
        return captured
    }
    if {$stored eq !$value} {
        if {[wave::pair_retained $wave {*}$output] < $retained} {
            return disturbed
        }
        return kept
    }
    return unresolved
}

# setup and hold of data against the closing clock edge, from one search per
# slew pair and data value: data that changes early enough is captured (setup),
# and data that changes late enough leaves the stored value alone (hold)
proc characterise::constraints {context dir} {
    set plan [dict get $context plan]
    set output [lindex [dict get $plan outputs] 0]
    set slews [dict get $plan constraint_slews]
    set load [dict get $plan constraint_load]
    set stages [dict get $plan search]

    set searches {}
    foreach clock_slew $slews {
        foreach data_slew $slews {
            foreach value {1 0} {
                lappend searches [list $clock_slew $data_slew $value]
            }
        }
    }
    lassign [lindex $stages 0] low high count
    set reach [expr {max(abs($low), abs($high))}]
    set first {}
    for {set i 0} {$i < $count} {incr i} {
        lappend first [expr {$low + $i * ($high - $low) / double($count - 1)}]
    }
    set offsets [lrepeat [llength $searches] $first]
    set known [lrepeat [llength $searches] {}]
    set found {}

    set stage 0
    foreach count [concat $count [lrange $stages 1 end]] {
        if {$stage > 0} {
            set offsets {}
            foreach result $found {
                lassign $result setup hold
                set points [measure::between [expr {-[lindex $setup 1]}] [expr {-[lindex $setup 0]}] $count]
                if {$hold ne [lreverse [lmap x $setup {expr {-$x}}]]} {
                    lappend points {*}[measure::between {*}$hold $count]
                }
                lappend offsets [lsort -real -unique $points]
            }
        }
        set runs {}
        foreach search $searches offsets_of $offsets {
            lassign $search clock_slew data_slew value
            foreach offset $offsets_of {
                lappend runs [closing_run $plan $clock_slew $data_slew $value $offset $reach $load]
            }
        }
        set waves [simulate::run $context $dir search$stage $runs]

        set index 0
        set found {}
        set next_known {}
        foreach search $searches offsets_of $offsets outcomes $known {
            lassign $search clock_slew data_slew value
            foreach offset $offsets_of {
                set wave [lindex $waves $index]
                incr index
                lappend outcomes [list $offset [outcome $wave $output $value]]
            }
            set setup_outcomes [lmap item $outcomes {
                list [expr {-[lindex $item 0]}] [expr {[lindex $item 1] eq "captured"}]
            }]
            set hold_outcomes [lmap item $outcomes {
                list [lindex $item 0] [expr {[lindex $item 1] eq "kept"}]
            }]
            set where "data to $value at clock slew $clock_slew ps, data slew $data_slew ps"
            if {[catch {measure::boundary $setup_outcomes} setup]} {
                error "setup of $where: $setup"
            }
            if {[catch {measure::boundary $hold_outcomes} hold]} {
                error "hold of $where: $hold"
            }
            lappend found [list $setup $hold]
            lappend next_known $outcomes
        }
        set known $next_known
        incr stage
    }

    # the least passing offsets of the last stage
    set values [dict create]
    foreach search $searches result $found {
        lassign $search clock_slew data_slew value
        lassign $result setup hold
        dict set values setup $value $clock_slew,$data_slew [lindex $setup 1]
        dict set values hold $value $clock_slew,$data_slew [lindex $hold 1]
    }
    set constraints {}
    foreach kind {setup hold} {
        set rise {}
        set fall {}
        foreach clock_slew $slews {
            lappend rise [lmap data_slew $slews {dict get $values $kind 1 $clock_slew,$data_slew}]
            lappend fall [lmap data_slew $slews {dict get $values $kind 0 $clock_slew,$data_slew}]
        }
        lappend constraints [dict create pin [dict get $plan data] related [dict get $plan enable] \
            type ${kind}_falling rise_constraint $rise fall_constraint $fall]
    }
    return [dict create arcs {} constraints $constraints leakage {} capacitance {}]
}

proc characterise::main {argv} {
    variable here
    if {[llength $argv] != 4} {
        error "usage: tclsh char/characterise.tcl CORNER CELL PART OUTFILE"
    }
    lassign $argv corner cell part outfile
    set root [file dirname $here]
    set plans [source [file join $here cells.tcl]]
    if {![dict exists $plans $cell]} {
        error "$cell has no plan in char/cells.tcl"
    }
    set plan [dict get $plans $cell]
    set context [simulate::context $root $cell $corner $plan]
    set dir [file join [file dirname [file normalize $outfile]] $cell.$part]

    set kind [dict get $plan kind]
    switch -- $part/$kind {
        tables/buffer {set result [buffer $context $dir]}
        tables/latch {set result [latch $context $dir]}
        tables/divider {set result [divider $context $dir]}
        constraints/latch {set result [constraints $context $dir]}
        default {error "no part $part for a $kind cell"}
    }

    dict set result cell $cell
    dict set result corner [dict get $context corner]
    dict set result part $part
    dict set result bias [dict get $context bias]
    dict set result slews [dict get $plan slews]
    dict set result loads [dict get $plan loads]
    if {$part eq "constraints"} {
        dict set result constraint_slews [dict get $plan constraint_slews]
    }
    file mkdir [file dirname $outfile]
    set channel [open $outfile w]
    puts $channel $result
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {characterise::main $argv} message]} {
        puts stderr "characterise: $message"
        exit 1
    }
}
