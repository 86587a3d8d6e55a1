# tclsh char/datasheet.tcl CELL OUTDIR LIBDIR SWING_RUNS

source [file join [file dirname [file normalize [info script]]] liberty.tcl]
source [file join [file dirname [file normalize [info script]]] wiring.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] benches lib divider.tcl]
source [file join [file dirname [file normalize [info script]]] config.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] benches plot_sensitivity.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] benches div_sensitivity.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] benches keep_sensitivity.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] benches keep_lock.tcl]

namespace eval datasheet {
    variable here [file dirname [file normalize [info script]]]
    variable slew 20
    variable load 10
    variable constraint_slew 20
    variable kit_folder [file join ihp-sg13g2 libs.ref sg13g2_stdcell lib]
    variable corners {
        tt {library cml_tt_3p30V_25C kit sg13g2_stdcell_typ_1p20V_25C vdd 3.3 swing tt_vdd_3.3}
        slow {library cml_slow_3p135V_85C kit sg13g2_stdcell_slow_1p08V_125C vdd 3.135 swing slow_vdd_3.135}
    }

    # arcs as {pin related timing_type}; wires are the swing bench's measure names
    variable cells {
        cml_ef_2 {
            title "Emitter-follower buffer"
            kit sg13g2_buf_1
            wires {Y y Y_N yn}
            arcs {{A to Y} {Y A combinational} {X A combinational}}
            inputs {A A A_N A}
            constraints {}
            wiring {}
            rate {bench toggle_ef_2 kind follower clocks cml_div2_2}
        }
        cml_latch_2 {
            title "D-latch, transparent while CLK is high"
            kit sg13g2_dlhq_1
            wires {Q q Q_N qn}
            arcs {{D to Q} {Q D combinational} {Q D combinational}
                  {CLK to Q} {Q CLK rising_edge} {Q GATE rising_edge}}
            inputs {D D D_N D CLK GATE CLK_N GATE}
            constraints {{D setup to the falling CLK} {D CLK setup_falling} {D GATE setup_falling}
                         {D hold to the falling CLK} {D CLK hold_falling} {D GATE hold_falling}}
            wiring {Q Q_N}
            rate {bench toggle_latch_2 kind latch}
            toggle {loop {Q GATE rising_edge} setup {D GATE setup_falling} pulse GATE}
        }
        cml_div2_2 {
            title "Static divide-by-2, I toggling on the rising CLK and Q on the falling CLK"
            kit sg13g2_dfrbp_1
            wires {I i I_N i_n Q dq Q_N dq_n}
            arcs {{CLK to I} {I CLK rising_edge} {Q CLK rising_edge}
                  {CLK to Q} {Q CLK falling_edge} {Q CLK rising_edge}}
            inputs {CLK CLK CLK_N CLK}
            constraints {}
            wiring {Q Q_N I I_N}
            toggle {loop {Q_N CLK rising_edge} setup {D CLK setup_rising} pulse CLK}
            sweeps div_sweep_2
            phase div_sweep_2
            sensitivity div_sensitivity_2
        }
        cml_ef_4 {
            title "Emitter-follower buffer of drive 4, every device and sink of cml_ef_2 twice in parallel"
            kit sg13g2_buf_1
            wires {Y y4 Y_N y4n}
            arcs {{A to Y} {Y A combinational} {X A combinational}}
            inputs {A A A_N A}
            constraints {}
            wiring {}
            rate {bench toggle_ef_4 kind follower clocks cml_div2_4}
        }
        cml_latch_4 {
            title "D-latch of drive 4, transparent while CLK is high"
            kit sg13g2_dlhq_1
            wires {Q q4 Q_N q4n}
            arcs {{D to Q} {Q D combinational} {Q D combinational}
                  {CLK to Q} {Q CLK rising_edge} {Q GATE rising_edge}}
            inputs {D D D_N D CLK GATE CLK_N GATE}
            constraints {{D setup to the falling CLK} {D CLK setup_falling} {D GATE setup_falling}
                         {D hold to the falling CLK} {D CLK hold_falling} {D GATE hold_falling}}
            wiring {}
            budget {outputs {Q Q_N} latches {""}}
            rate {bench toggle_latch_4 kind latch}
            toggle {loop {Q GATE rising_edge} setup {D GATE setup_falling} pulse GATE}
        }
        cml_div2_4 {
            title "Static divide-by-2 of drive 4, I toggling on the rising CLK and Q on the falling CLK"
            kit sg13g2_dfrbp_1
            wires {I i4 I_N i4_n Q dq4 Q_N dq4_n}
            arcs {{CLK to I} {I CLK rising_edge} {Q CLK rising_edge}
                  {CLK to Q} {Q CLK falling_edge} {Q CLK rising_edge}}
            inputs {CLK CLK CLK_N CLK}
            constraints {}
            wiring {}
            budget {outputs {Q Q_N I I_N} latches {xmaster_ xslave_}}
            toggle {loop {Q_N CLK rising_edge} setup {D CLK setup_rising} pulse CLK}
            sweeps {div_sweep div_sweep_4_budget}
            phase div_sweep
            sensitivity div_sensitivity_4
        }
    }

    # rows of the drive 4 wiring table of the projection report (benches/div_project.tcl)
    variable projection [file join doc div_projection.txt]
    variable projection_header "| Net of each drive 4 latch | Drive 2 extracted | Drive 4 target | Drive 4 limit |"
    variable classes {
        total "Q, Q_N, I, I_N in all"
        pair "Q, Q_N, I, I_N to the complement"
        tail "tail"
        inner "data, hold and degeneration nodes"
    }
    variable inner_nets {data hold emitter_a emitter_b}

    # The two pins of an input pair may differ in capacitance by as much as moves
    # the pair's crossing by this much behind the drive 2 load resistance.
    variable crossing_shift_ps 0.1
    variable pending [file join signoff pending]

    # how a sweep's load word reads in a sentence
    variable load_phrases {budget "the load budget" slice "the slice load"}
}

proc datasheet::cell_text {text cell} {
    if {![regexp -indices "cell\\s*\\(\\s*\"?$cell\"?\\s*\\)\\s*\\x7b" $text found]} {
        error "no cell $cell"
    }
    set start [lindex $found 0]
    set depth 0
    for {set index [lindex $found 1]} {$index < [string length $text]} {incr index} {
        scan [string index $text $index] %c code
        if {$code == 123} {
            incr depth
        } elseif {$code == 125} {
            incr depth -1
            if {$depth == 0} {
                return [string range $text $start $index]
            }
        }
    }
    error "cell $cell is not closed"
}

# library header and one cell, as parsed groups
proc datasheet::read_cell {path cell} {
    set text [ngspice::slurp $path]
    regexp -indices {cell\s*\(} $text found
    set header [string range $text 0 [expr {[lindex $found 0] - 1}]]
    set library [liberty::parse "$header [cell_text $text $cell] [format %c 125]" $path]
    set groups [liberty::children $library cell $cell]
    if {[llength $groups] != 1} {
        error "$path: no cell $cell"
    }
    return [list $library [lindex $groups 0]]
}

# scale of a unit attribute such as "1ns" or "1ps", in seconds or farads
proc datasheet::unit {library name} {
    set attributes [lindex $library 2]
    if {$name eq "capacitive_load_unit"} {
        set groups [liberty::children $library capacitive_load_unit]
        if {[llength $groups] != 1} {
            error "no capacitive_load_unit"
        }
        lassign [lindex $groups 0 1] count scale
        set factor [dict get {ff 1e-15 pf 1e-12} [string tolower $scale]]
        return [expr {$count * $factor}]
    }
    set value [liberty::attribute $library $name]
    if {![regexp {^([0-9.]+)\s*([a-zA-Z]+)$} $value -> count scale]} {
        error "garbled $name: $value"
    }
    set prefixes {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    set prefix [string index $scale 0]
    if {![dict exists $prefixes $prefix]} {
        error "unknown prefix in $name: $value"
    }
    return [expr {$count * [dict get $prefixes $prefix]}]
}

proc datasheet::table {group} {
    set indices {}
    set values {}
    foreach child [lindex $group 3] {
        switch -- [lindex $child 0] {
            index_1 - index_2 {
                dict set indices [lindex $child 0] [liberty::split_numbers [join [lindex $child 1] ,]]
            }
            values {
                set values [lmap row [lindex $child 1] {liberty::split_numbers $row}]
            }
        }
    }
    foreach key {index_1 index_2} {
        if {![dict exists $indices $key]} {
            error "[lindex $group 0] has no $key"
        }
    }
    if {[llength $values] != [llength [dict get $indices index_1]]} {
        error "[lindex $group 0] has [llength $values] rows for [llength [dict get $indices index_1]] indices"
    }
    foreach row $values {
        if {[llength $row] != [llength [dict get $indices index_2]]} {
            error "[lindex $group 0] has a row of [llength $row] values"
        }
    }
    return [list [dict get $indices index_1] [dict get $indices index_2] $values]
}

proc datasheet::timing {cell pin related type} {
    set pins [liberty::children $cell pin $pin]
    if {[llength $pins] != 1} {
        error "[lindex $cell 1] has no pin $pin"
    }
    foreach group [liberty::children [lindex $pins 0] timing] {
        set attributes [lindex $group 2]
        set this_type combinational
        if {[dict exists $attributes timing_type]} {
            set this_type [dict get $attributes timing_type]
        }
        if {[dict get $attributes related_pin] eq $related && $this_type eq $type} {
            return $group
        }
    }
    error "[lindex $cell 1] has no $type arc from $related to $pin"
}

# a delay, slew or constraint table of an arc, in ps, at a slew in ps and a load in fF
proc datasheet::lookup {library timing name slew second} {
    set time [unit $library time_unit]
    set groups [liberty::children $timing $name]
    if {[llength $groups] != 1} {
        error "[llength $groups] $name tables"
    }
    set scale [expr {$time / 1e-12}]
    if {[string match *constraint $name]} {
        set y [expr {$second / $scale}]
    } else {
        set y [expr {$second * 1e-15 / [unit $library capacitive_load_unit]}]
    }

    # rounded to 12 digits, so that a point on an index (10 ps is 0.01 ns) is not lost to a unit change
    set x [expr {double([format %.12g [expr {$slew / $scale}]])}]
    set y [expr {double([format %.12g $y])}]
    lassign [table [lindex $groups 0]] first second values
    return [expr {[measure::interpolate $values $first $second $x $y] * $scale}]
}

proc datasheet::capacitance {library cell pin} {
    set pins [liberty::children $cell pin $pin]
    if {[llength $pins] != 1} {
        error "[lindex $cell 1] has no pin $pin"
    }
    return [expr {[liberty::attribute [lindex $pins 0] capacitance] * [unit $library capacitive_load_unit] / 1e-15}]
}

# Largest difference of the two pins of a pair in fF. A wire with dC more than
# its complement, driven through R, crosses later by ln 2 R dC / 2.
proc datasheet::imbalance_limit_ff {} {
    variable crossing_shift_ps
    set template [divider::template]
    set ohm [expr {[dict get $template swing nominal] / ([dict get $template tail nominal_ma] * 1e-3)}]
    return [expr {2 * $crossing_shift_ps * 1e-12 / (log(2) * $ohm) / 1e-15}]
}

# every input pair of a cell, each pin NAME with its NAME_N
proc datasheet::pairs {inputs} {
    set pins [dict keys $inputs]
    set found {}
    foreach pin $pins {
        if {"${pin}_N" in $pins} {
            lappend found $pin
        }
    }
    return $found
}

# the difference of a pair's two pins in fF
proc datasheet::imbalance {library cell pin} {
    set values [lmap name [list $pin ${pin}_N] {capacitance $library $cell $name}]
    foreach value $values {
        if {![string is double -strict $value]} {
            error "[lindex $cell 1]: garbled capacitance $value"
        }
    }
    return [expr {abs([lindex $values 0] - [lindex $values 1])}]
}

# the pairs that signoff/pending lists as over the limit, as CELL:PIN
proc datasheet::listed_pairs {path} {
    set listed {}
    foreach line [split [ngspice::slurp $path] \n] {
        if {[regexp {^library:balance:(\S+)} $line -> key]} {
            lappend listed $key
        }
    }
    return $listed
}

# The word for a pair's greatest imbalance over the corners. A pair over the limit
# fails the page unless signoff/pending lists it, and a listed pair must be over it.
proc datasheet::judge_pair {cell pin difference listed} {
    set limit [imbalance_limit_ff]
    set over [expr {$difference > $limit}]
    set key $cell:$pin
    if {$over && $key ni $listed} {
        error [format "%s and %s_N of %s differ by %.2f fF, over the %.2f fF limit" $pin $pin $cell $difference $limit]
    }
    if {!$over && $key in $listed} {
        error [format "signoff/pending lists library:balance:%s, but its pins differ by %.2f fF, within the %.2f fF limit" \
            $key $difference $limit]
    }
    return [expr {$over ? "over the limit, listed in signoff/pending" : "within the limit"}]
}

proc datasheet::static_power_mw {library cell} {
    set scale [unit $library leakage_power_unit]
    return [expr {[liberty::attribute $cell cell_leakage_power] * $scale / 1e-3}]
}

# settled levels of each wire from a swing bench log, as name = value lines
proc datasheet::swing {log wire} {
    foreach level {high low} {
        set name ${wire}_$level
        set matches [regexp -all -inline -line "^$name\\s*=\\s*(\\S+)" $log]
        if {[llength $matches] != 2} {
            error "the swing log has [expr {[llength $matches] / 2}] values of $name"
        }
        set value [lindex $matches 1]
        if {![string is double -strict $value]} {
            error "garbled $name: $value"
        }
        set $level $value
    }
    return [expr {$high - $low}]
}

# one figure that a command bench printed as name = value in its run log, not
# negative unless the sign is signed
proc datasheet::bench_figure {path name {sign positive}} {
    set log [ngspice::slurp $path]
    set matches [regexp -all -inline -line "^$name\\s*=\\s*(\\S+)\\s*$" $log]
    if {[llength $matches] != 2} {
        error "$path has [expr {[llength $matches] / 2}] values of $name"
    }
    set value [lindex $matches 1]
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]
            || ($sign ne "signed" && $value < 0)} {
        error "garbled $name in $path: $value"
    }
    return $value
}

# The sweeps of a divider and its self-oscillation, the latter last, from
# their signoff sim runs: {bench command follower load figures {CORNER GHz}}.
# Follower and load are those that the bench printed for the cell.
proc datasheet::divider_runs {cell root sweeps} {
    variable corners
    set found {}
    foreach bench [list {*}$sweeps div_selfosc] {
        set run ""
        set figures [dict create]
        foreach corner [dict keys $corners] {
            set folder [file join $root build signoff cml.sim.$bench spec $bench $corner]
            set path [file join $folder command.log]
            set log [ngspice::slurp $path]
            set lines [regexp -all -inline -line "^div_\\w+: $cell through (\\S+), (\\S+) load\\M" $log]
            if {[llength $lines] != 3} {
                error "$path names [expr {[llength $lines] / 3}] runs of $cell"
            }
            lassign $lines -> follower load
            set this [dict create bench $bench command [config::run_command $path.cmd] follower $follower load $load]
            if {$run ne "" && $run ne $this} {
                error "the runs of $bench differ between corners: $run against $this"
            }
            set run $this
            if {$bench eq "div_selfosc"} {
                dict set figures $corner [divider::figure_of $log $cell fosc_ghz]
            } else {
                dict set figures $corner [bench_figure $path fmax_in_ghz]
            }
        }
        lappend found [dict merge $run [dict create figures $figures]]
    }
    return $found
}

# The phase of Q against I that a divider sweep printed for its highest locked
# point at each corner: {bench command figures {CORNER {ps degrees GHz}}}.
proc datasheet::phase_run {cell root bench} {
    variable corners
    set run [sim_run $root $bench {phase_ghz fmax_in_ghz}]
    set figures [dict create]
    foreach corner [dict keys $corners] {
        set path [file join $root build signoff cml.sim.$bench spec $bench $corner command.log]
        set count [regexp -all -line "^div_sweep: $cell through " [ngspice::slurp $path]]
        if {$count != 1} {
            error "$path names $count sweeps of $cell"
        }
        set ghz [dict get $run figures $corner phase_ghz]
        set fmax [dict get $run figures $corner fmax_in_ghz]
        if {$ghz != $fmax} {
            error "$path gives the phase at $ghz GHz, not at the highest locked point of $fmax GHz"
        }
        set ps [bench_figure $path q_phase_ps signed]
        set degrees [bench_figure $path q_phase_deg signed]

        # the output period is two input periods, 2000 / GHz in ps
        if {abs($degrees) > 180 || abs($degrees - 0.18 * $ps * $ghz) > 0.05} {
            error "$path: $ps ps and $degrees degrees disagree at $ghz GHz"
        }
        dict set figures $corner [list $ps $degrees $ghz]
    }
    return [dict create bench $bench command [dict get $run command] figures $figures]
}

# "Q leads I by 8.61 ps (89.9 degrees)" from signed figures
proc datasheet::phase_words {ps degrees} {
    if {$ps == 0} {
        return "Q is in phase with I"
    }
    return [format "Q %s I by %.2f ps (%.1f degrees)" [expr {$ps < 0 ? "leads" : "lags"}] \
        [expr {abs($ps)}] [expr {abs($degrees)}]]
}

proc datasheet::phase_text {run} {
    variable corners
    set clauses {}
    foreach corner [dict keys $corners] {
        lassign [dict get $run figures $corner] ps degrees ghz
        set where [expr {[llength $clauses] == 0 ? "the $corner run of [dict get $run bench] (`[dict get $run command]`)" : "its $corner run"}]
        lappend clauses [format "%s at an input of %.1f GHz in %s" [phase_words $ps $degrees] $ghz $where]
    }
    return "The phase of Q against I is the mean time from a rising crossing of I against I_N to the one rising crossing of Q against Q_N within half an output period of it, over the $divider::judged_periods judged input periods of the highest locked point of a sweep, and it is negative where Q crosses first. [join $clauses {, and }]."
}

proc datasheet::load_phrase {load} {
    variable load_phrases
    if {![dict exists $load_phrases $load]} {
        error "unknown load $load"
    }
    return [dict get $load_phrases $load]
}

# the row of a sweep; a divider of one sweep keeps the plain label
proc datasheet::sweep_label {runs run} {
    if {[llength $runs] == 2} {
        return "Maximum toggle rate, input frequency (GHz)"
    }
    return "Maximum toggle rate, input frequency with [load_phrase [dict get $run load]] (GHz)"
}

proc datasheet::rate_label {kind} {
    switch -- $kind {
        follower { return "Maximum toggle rate, input frequency (GHz)" }
        latch { return "Maximum toggle rate, clock frequency (GHz)" }
        default { error "unknown toggle rate kind $kind" }
    }
}

# the greater end of a span of the projection report, "5.2 to 5.7 fF" or "7.0 fF"
proc datasheet::span_top {text path} {
    if {![regexp {^([0-9]+\.?[0-9]*)(?: to ([0-9]+\.?[0-9]*))? fF$} $text -> low high]} {
        error "$path: unreadable span '$text'"
    }
    return [expr {$high eq "" ? double($low) : max(double($low), double($high))}]
}

# the drive 4 wiring table of the projection report: {revision {label {target limit}}}
proc datasheet::projection_table {path} {
    variable projection_header
    set text [ngspice::slurp $path]
    if {![regexp -line {^generated by \S+ .* at revision (\S+)} $text -> revision]} {
        error "$path names no revision"
    }
    set lines [split $text \n]
    set index [lsearch -exact $lines $projection_header]
    if {$index < 0} {
        error "$path has no drive 4 wiring table"
    }
    if {![string match "|---|*" [lindex $lines $index+1]]} {
        error "$path: no rule under the wiring table's header"
    }
    set classes [dict create]
    foreach line [lrange $lines $index+2 end] {
        if {[string trim $line] eq ""} {
            break
        }
        set fields [lmap field [lrange [split $line |] 1 end-1] {string trim $field}]
        if {[llength $fields] != 4 || ![string match |*| [string trim $line]]} {
            error "$path: unparsed row of the wiring table: $line"
        }
        lassign $fields label drive_2 target limit
        set target [span_top $target $path]
        set limit [span_top $limit $path]
        if {$target > $limit} {
            error "$path: the target of $label lies above its limit"
        }
        dict set classes $label [list $target $limit]
    }
    return [list $revision $classes]
}

proc datasheet::against {value target limit} {
    if {$value <= $target} {
        return "within the target"
    }
    if {$value <= $limit} {
        return "within the limit"
    }
    return "over the limit"
}

# every net of a drive 4 latch or divider as {net part complement class}
proc datasheet::budget_nets {budget} {
    variable classes
    variable inner_nets
    set nets {}
    foreach {net complement} [dict get $budget outputs] {
        foreach {this that} [list $net $complement $complement $net] {
            lappend nets [list $this total $that [dict get $classes total]] \
                [list $this pair $that [dict get $classes pair]]
        }
    }
    foreach prefix [dict get $budget latches] {
        lappend nets [list ${prefix}tail total "" [dict get $classes tail]]
        foreach name $inner_nets {
            lappend nets [list $prefix$name total "" [dict get $classes inner]]
        }
    }
    return $nets
}

# wiring of each net in fF against its class: {net part value target limit word}
proc datasheet::budget_rows {netlist budget table} {
    set capacitors [wiring::capacitors [ngspice::slurp $netlist]]
    set rows {}
    foreach item [budget_nets $budget] {
        lassign $item net part complement label
        if {![dict exists $table $label]} {
            error "the projection's wiring table has no row '$label'"
        }
        lassign [dict get $table $label] target limit
        set value [expr {[dict get [wiring::of_net $capacitors $net $complement] $part] * 1e15}]
        set part [expr {$part eq "pair" ? "to $complement" : "in all"}]
        lappend rows [dict create net $net part $part value $value target $target limit $limit \
            word [against $value $target $limit]]
    }
    return $rows
}

# a least pulse width in ps, from a table over the clock slew only
proc datasheet::pulse_width {library group slew} {
    set index {}
    set values {}
    foreach child [lindex $group 3] {
        switch -- [lindex $child 0] {
            index_1 { set index [liberty::split_numbers [join [lindex $child 1] ,]] }
            index_2 { error "[lindex $group 0] of a pulse width has an index_2" }
            values { set values [concat {*}[lmap row [lindex $child 1] {liberty::split_numbers $row}]] }
        }
    }
    if {[llength $values] != [llength $index] || [llength $index] == 0} {
        error "[lindex $group 0] of a pulse width has [llength $values] values for [llength $index] slews"
    }
    set scale [expr {[unit $library time_unit] / 1e-12}]
    lassign [measure::bracket $index [expr {double([format %.12g [expr {$slew / $scale}]])}]] i u
    return [expr {((1 - $u) * [lindex $values $i] + $u * [lindex $values [expr {$i + 1}]]) * $scale}]
}

# The kit flip-flop as a divider, Q_N fed back to D: the clock period must hold
# its CLK to Q_N delay plus the setup of D, and twice its least clock pulse.
proc datasheet::kit_toggle_ghz {library cell toggle} {
    variable slew
    variable load
    variable constraint_slew
    set delay 0.0
    foreach table {cell_rise cell_fall} {
        set delay [expr {max($delay, [lookup $library [timing $cell {*}[dict get $toggle loop]] $table $slew $load])}]
    }
    set setup 0.0
    foreach table {rise_constraint fall_constraint} {
        set setup [expr {max($setup, [lookup $library [timing $cell {*}[dict get $toggle setup]] $table $constraint_slew $constraint_slew])}]
    }
    set pulse 0.0
    set pin [dict get $toggle pulse]
    foreach group [liberty::children [lindex [liberty::children $cell pin $pin] 0] timing] {
        if {[dict exists [lindex $group 2] timing_type] && [dict get [lindex $group 2] timing_type] eq "min_pulse_width"} {
            foreach table {rise_constraint fall_constraint} {
                foreach constraint [liberty::children $group $table] {
                    set pulse [expr {max($pulse, [pulse_width $library $constraint $slew])}]
                }
            }
        }
    }
    if {$pulse <= 0} {
        error "[lindex $cell 1] has no min_pulse_width on $pin"
    }
    set period [expr {max($delay + $setup, 2 * $pulse)}]
    return [expr {1000.0 / $period}]
}

proc datasheet::format_ps {value} { format %.2f $value }
proc datasheet::format_ff {value} { format %.1f $value }

# the figures that a command bench printed at every corner of its signoff sim
# run, or of the runs that benches/keep_sensitivity.tcl kept in the folder
# kept: {bench command figures {CORNER {NAME value ...}}}
proc datasheet::sim_run {root bench names {kept ""}} {
    variable corners
    set command ""
    set figures [dict create]
    foreach corner [dict keys $corners] {
        if {$kept eq ""} {
            set path [file join $root build signoff cml.sim.$bench spec $bench $corner command.log]
            set this [config::run_command $path.cmd]
        } else {
            set path [file join $kept $corner [dict get $keep_sensitivity::files command.log]]
            set this [config::run_command [file join $kept $corner [dict get $keep_sensitivity::files command.log.cmd]]]
        }
        if {$command ne "" && $command ne $this} {
            error "the runs of $bench differ between corners: $command against $this"
        }
        set command $this
        foreach name $names {
            dict set figures $corner $name [bench_figure $path $name]
        }
    }
    return [dict create bench $bench command $command figures $figures]
}

# the points of a toggle search as {ghz pass swing}, in the order run
proc datasheet::read_toggle_points {path} {
    set lines [split [string trim [ngspice::slurp $path]] \n]
    if {[lindex $lines 0] ne "ghz,pass,swing_v,reason"} {
        error "$path: no header ghz,pass,swing_v,reason"
    }
    set points {}
    foreach line [lrange $lines 1 end] {
        if {![regexp {^([^,]+),([01]),([^,]+),"[^"]*"$} $line -> ghz pass swing]
                || ![string is double -strict $ghz] || ![string is double -strict $swing]} {
            error "$path: unparsed line: $line"
        }
        lappend points [list $ghz $pass $swing]
    }
    if {[llength $points] == 0} {
        error "$path: no point"
    }
    return $points
}

# the toggle runs of a follower or latch with the points of each corner
proc datasheet::rate_run {root bench} {
    variable corners
    set run [sim_run $root $bench {toggle_ghz swing_v}]
    foreach corner [dict keys $corners] {
        dict set run points $corner [read_toggle_points [file join $root build signoff cml.sim.$bench spec $bench $corner toggle.csv]]
    }
    return $run
}

# a divider's sensitivity runs as kept in doc/sensitivity: the bench's
# figures, each corner's curve, and the revision of the record
proc datasheet::sensitivity_run {root bench} {
    variable corners
    set kept [keep_sensitivity::folder $root $bench]
    set run [sim_run $root $bench {lowest_ghz highest_ghz least_mv_min} $kept]
    foreach corner [dict keys $corners] {
        dict set run curves $corner [curve_plot::read_curve [file join $kept $corner div_sensitivity.csv]]
    }
    dict set run kept [file join {*}$keep_sensitivity::folder $bench]
    dict set run revision [lindex [keep_sensitivity::read_record $root] 0]
    return $run
}

proc datasheet::amplitude_words {millivolts bound} {
    switch -- $bound {
        found { return [format %.0f $millivolts] }
        at_most { return [format "at most %.0f" $millivolts] }
        none { return "no lock" }
    }
}

# frequency against least amplitude at both corners, a row for every frequency of either
proc datasheet::sensitivity_table {run} {
    variable corners
    set points [dict create]
    foreach corner [dict keys $corners] {
        foreach point [dict get $run curves $corner] {
            lassign $point ghz millivolts bound
            dict set points [format %.2f $ghz] $corner [amplitude_words $millivolts $bound]
        }
    }
    set lines [list "| Input frequency (GHz) | [join [lmap corner [dict keys $corners] {string cat "Least amplitude, $corner (mV)"}] { | }] |" \
        "|---[string repeat |--- [dict size $corners]]|"]
    foreach ghz [lsort -real [dict keys $points]] {
        set cells [lmap corner [dict keys $corners] {
            expr {[dict exists $points $ghz $corner] ? [dict get $points $ghz $corner] : "not run"}
        }]
        lappend lines "| $ghz | [join $cells { | }] |"
    }
    return [join $lines \n]
}

# the mismatch report of a divider: all_locked_ghz nominal_ghz locked_at_nominal samples
proc datasheet::lock_report {path} {
    set report [dict create]
    foreach name {all_locked_ghz nominal_ghz locked_at_nominal samples} {
        dict set report $name [bench_figure $path $name]
    }
    dict with report {
        if {$locked_at_nominal > $samples || $all_locked_ghz > $nominal_ghz && $locked_at_nominal < $samples} {
            error "$path: $locked_at_nominal of $samples samples locked at $nominal_ghz GHz against all at $all_locked_ghz GHz"
        }
    }
    return $report
}

# the mismatch report of a divider as `make lock` keeps it, run at the
# nominal toggle rate and with the load of its first sweep at tt
proc datasheet::divider_lock {cell root runs} {
    set path [file join {*}$keep_lock::folder $cell.txt]
    set lock [dict merge [lock_report [file join $root $path]] \
        [dict create path $path load [dict get [lindex $runs 0] load] \
            revision [dict get [keep_lock::read_report $root $cell [file join $root $path]] revision]]]
    set nominal [dict get [lindex $runs 0] figures tt]
    if {[dict get $lock nominal_ghz] != $nominal} {
        error "$path runs its samples at [dict get $lock nominal_ghz] GHz, not at the sweep's $nominal GHz"
    }
    return $lock
}

# "vdd - 0.3" as "VCC - 0.3 V"
proc datasheet::level_voltage {expression} {
    if {$expression eq "vdd"} {
        return VCC
    }
    if {![regexp {^vdd - ([0-9.]+)$} $expression -> drop]} {
        error "garbled level $expression"
    }
    return "VCC - $drop V"
}

# the level of a pin in words, from its two levels in signoff/cml.toml
proc datasheet::level_words {direction levels} {
    lassign $levels low high
    set classes {input {vdd L0 {vdd - 0.92} L1} output {{vdd - 0.05} L0 {vdd - 1.0} L1}}
    if {![dict exists $classes $direction $high] || [llength $levels] != 2} {
        error "unknown $direction level $levels"
    }
    set class [dict get $classes $direction $high]
    if {$direction eq "input"} {
        return "$class, [level_voltage $low] to [level_voltage $high]"
    }
    return "$class, low at or below [level_voltage $low], high at or above [level_voltage $high]"
}

# every port of a cell in the order of signoff/cml.toml, as
# {pin direction level tt slow kit}, capacitances in fF
proc datasheet::port_rows {cell root libdir kit_root} {
    variable corners
    variable cells
    variable kit_folder
    set spec [dict get $cells $cell]
    set table [config::cell [ngspice::slurp [file join $root signoff cml.toml]] $cell signoff/cml.toml]
    set levels [dict get $table levels]
    set rows {}
    foreach pin [dict get $table ports] {
        set row [dict create pin $pin]
        dict for {corner info} $corners {
            lassign [read_cell [file join $libdir [dict get $info library].lib] $cell] library ours
            set pins [liberty::children $ours pin $pin]
            set supplies [liberty::children $ours pg_pin $pin]
            if {[llength $pins] == 1} {
                set group [lindex $pins 0]
                dict set row direction [liberty::attribute $group direction]
                set value n/a
                if {[dict exists [lindex $group 2] capacitance]} {
                    set value [format_ff [capacitance $library $ours $pin]]
                }
                dict set row $corner $value
            } elseif {[llength $supplies] == 1} {
                dict set row direction [dict get {primary_power power primary_ground ground} \
                    [liberty::attribute [lindex $supplies 0] pg_type]]
                dict set row $corner n/a
            } else {
                error "[dict get $info library] has no pin $pin of $cell"
            }
        }
        if {[dict exists $levels $pin]} {
            dict set row level [level_words [dict get $row direction] [dict get $levels $pin]]
        } elseif {$pin eq "VB"} {
            dict set row level "bias, from cml_bias_2"
        } elseif {$pin in {VCC VEE}} {
            dict set row level [dict get {VCC "3.3 V at tt, 3.135 V at slow" VEE "0 V"} $pin]
        } else {
            error "signoff/cml.toml gives no level of $pin of $cell"
        }
        set kit ""
        if {[dict exists $spec inputs $pin]} {
            set kit_pin [dict get $spec inputs $pin]
            set values {}
            dict for {corner info} $corners {
                lassign [read_cell [file join $kit_root $kit_folder [dict get $info kit].lib] [dict get $spec kit]] kit_library kit_cell
                lappend values [format_ff [capacitance $kit_library $kit_cell $kit_pin]]
            }
            set kit "$kit_pin, [join $values { / }]"
        }
        dict set row kit $kit
        lappend rows $row
    }
    return $rows
}

proc datasheet::port_table {cell rows} {
    variable cells
    set kit [dict get $cells $cell kit]
    set lines [list "| Pin | Direction | Level | Capacitance, tt (fF) | Capacitance, slow (fF) | $kit pin, typ / slow (fF) |" \
        "|---|---|---|---|---|---|"]
    foreach row $rows {
        dict with row {
            lappend lines "| $pin | $direction | $level | $tt | $slow | [expr {$kit eq "" ? "n/a" : $kit}] |"
        }
    }
    return [join $lines \n]
}

# the measured figures of one cell beside its kit cell, for both corners
proc datasheet::figures {cell root libdir swing_runs kit_root} {
    variable corners
    variable cells
    variable slew
    variable load
    variable constraint_slew
    variable kit_folder
    set spec [dict get $cells $cell]
    set rows {}
    if {[dict exists $spec sweeps]} {
        set runs [divider_runs $cell $root [dict get $spec sweeps]]
        set lock [divider_lock $cell $root $runs]
    }
    if {[dict exists $spec rate]} {
        set rate [rate_run $root [dict get $spec rate bench]]
    }
    if {[dict exists $spec sensitivity]} {
        set sensitivity [sensitivity_run $root [dict get $spec sensitivity]]
    }
    if {[dict exists $spec phase]} {
        set phase [phase_run $cell $root [dict get $spec phase]]
    }

    dict for {corner info} $corners {
        lassign [read_cell [file join $libdir [dict get $info library].lib] $cell] library ours
        lassign [read_cell [file join $kit_root $kit_folder [dict get $info kit].lib] [dict get $spec kit]] kit_library kit
        set vdd [dict get $info vdd]
        set log [ngspice::slurp [file join $swing_runs [dict get $info swing] run.log]]

        foreach {pin wire} [dict get $spec wires] {
            dict set rows "Swing of $pin (V)" $corner [format %.3f [swing $log $wire]]
            dict set rows "Swing of $pin (V)" kit_$corner [format %.2f [liberty::attribute $kit_library nom_voltage]]
        }
        set power [static_power_mw $library $ours]
        dict set rows "Supply current (mA)" $corner [format %.3f [expr {$power / $vdd}]]
        dict set rows "Static power (mW)" $corner [format %.2f $power]
        dict set rows "Static power (mW)" kit_$corner [format %.3g [static_power_mw $kit_library $kit]]

        foreach {label ours_arc kit_arc} [dict get $spec arcs] {
            foreach {figure edge table} {
                Delay rise cell_rise Delay fall cell_fall
                "Output slew" rise rise_transition "Output slew" fall fall_transition
            } {
                dict set rows "$figure $label, $edge (ps)" $corner \
                    [format_ps [lookup $library [timing $ours {*}$ours_arc] $table $slew $load]]
                dict set rows "$figure $label, $edge (ps)" kit_$corner \
                    [format_ps [lookup $kit_library [timing $kit {*}$kit_arc] $table $slew $load]]
            }
        }
        foreach {label ours_arc kit_arc} [dict get $spec constraints] {
            foreach {edge table} {rise rise_constraint fall fall_constraint} {
                dict set rows "$label, data $edge (ps)" $corner \
                    [format_ps [lookup $library [timing $ours {*}$ours_arc] $table $constraint_slew $constraint_slew]]
                dict set rows "$label, data $edge (ps)" kit_$corner \
                    [format_ps [lookup $kit_library [timing $kit {*}$kit_arc] $table $constraint_slew $constraint_slew]]
            }
        }
        foreach pin [pairs [dict get $spec inputs]] {
            set difference [imbalance $library $ours $pin]
            dict set rows "Imbalance of $pin and ${pin}_N (fF)" $corner [format %.2f $difference]
        }
        foreach {net complement} [dict get $spec wiring] {
            set capacitors [wiring::capacitors [ngspice::slurp [file join $root build extracted $cell.spice]]]
            foreach {this that} [list $net $complement $complement $net] {
                set figures [wiring::of_net $capacitors $this $that]
                dict set rows "Wiring on $this, in all (fF)" $corner [format %.2f [expr {[dict get $figures total] * 1e15}]]
                dict set rows "Wiring on $this, to $that (fF)" $corner [format %.2f [expr {[dict get $figures pair] * 1e15}]]
            }
        }
        if {[dict exists $spec rate]} {
            set label [rate_label [dict get $spec rate kind]]
            dict set rows $label $corner [format %.1f [dict get $rate figures $corner toggle_ghz]]
            if {[dict exists $spec toggle]} {
                dict set rows $label kit_$corner [format %.2f [kit_toggle_ghz $kit_library $kit [dict get $spec toggle]]]
            }
        }
        if {[dict exists $spec sweeps]} {
            set kit_toggle [format %.2f [kit_toggle_ghz $kit_library $kit [dict get $spec toggle]]]
            foreach run [lrange $runs 0 end-1] {
                set label [sweep_label $runs $run]
                dict set rows $label $corner [format %.1f [dict get $run figures $corner]]
                dict set rows $label kit_$corner $kit_toggle
            }
            dict set rows "Self-oscillation (GHz)" $corner [format %.1f [dict get [lindex $runs end] figures $corner]]
            set label "Highest input frequency with all [dict get $lock samples] mismatch samples locked (GHz)"
            set count "Mismatch samples locked at the maximum toggle rate"
            if {$corner eq "tt"} {
                dict set rows $label $corner [format %.1f [dict get $lock all_locked_ghz]]
                dict set rows $count $corner "[dict get $lock locked_at_nominal] of [dict get $lock samples]"
            } else {
                dict set rows $label $corner "not run"
                dict set rows $count $corner "not run"
            }
        }
        if {[dict exists $spec sensitivity]} {
            dict set rows "Lowest input frequency that divides a 250 mV sine (GHz)" $corner \
                [format %.2f [dict get $sensitivity figures $corner lowest_ghz]]
        }
        if {[dict exists $spec phase]} {
            lassign [dict get $phase figures $corner] ps degrees
            dict set rows "Phase of Q against I (ps)" $corner [format_ps $ps]
            dict set rows "Phase of Q against I (degrees)" $corner [format %.1f $degrees]
        }
        set area [format %.1f [liberty::lef_area [file join $root lef $cell.lef] $cell]]
        dict set rows "Area (um2)" $corner $area
        dict set rows "Area (um2)" kit_$corner [format %.1f [liberty::attribute $kit area]]
    }
    return $rows
}

# each pair's greatest imbalance over the corners, judged: {pin difference word}
proc datasheet::balance {cell libdir listed} {
    variable corners
    variable cells
    set greatest [dict create]
    dict for {corner info} $corners {
        lassign [read_cell [file join $libdir [dict get $info library].lib] $cell] library ours
        foreach pin [pairs [dict get $cells $cell inputs]] {
            set difference [imbalance $library $ours $pin]
            if {![dict exists $greatest $pin] || $difference > [dict get $greatest $pin]} {
                dict set greatest $pin $difference
            }
        }
    }
    set judged {}
    dict for {pin difference} $greatest {
        lappend judged [list $pin $difference [judge_pair $cell $pin $difference $listed]]
    }
    return $judged
}

proc datasheet::balance_text {judged} {
    set limit [imbalance_limit_ff]
    set words {}
    foreach item $judged {
        lassign $item pin difference word
        lappend words [format "%s and %s_N differ by at most %.2f fF, %s" $pin $pin $difference $word]
    }
    return [format "The imbalance of an input pair is the difference of its two pins' Liberty capacitances. It is held at or under %.2f fF, which behind the drive 2 load of 150 ohm moves the pair's crossing by %.2g ps (ln 2 R dC / 2). Over both corners %s." \
        $limit $datasheet::crossing_shift_ps [join $words {, and }]]
}

# the divider's toggle rate at the two corners and what sets its ratio
proc datasheet::toggle_text {cell rows runs devices} {
    set sweeps [lrange $runs 0 end-1]
    set selfosc [lindex $runs end]
    set followers [lsort -unique [lmap run $runs {dict get $run follower}]]
    if {[llength $followers] != 1} {
        error "the runs of $cell drive it through [join $followers { and }]"
    }
    set drive "through a [lindex $followers 0] from a [format %.0f [expr {$divider::drive_pp_v * 1000}]] mV peak-to-peak sine on each wire through $divider::drive_ohm ohm"
    set judgement "a point passes only when I counts one edge per two input periods and stays locked over $divider::judged_periods input periods"
    set kit "The kit's figure is its flip-flop as a divider with Q_N on D, the larger of its CLK to Q_N delay plus the setup of D and twice its least clock pulse, from its own Liberty at the slews and load above."
    set sources [lmap run $sweeps {format "fmax_in_ghz of the %s bench (`%s`)" [dict get $run bench] [dict get $run command]}]

    if {[llength $sweeps] == 1} {
        set run [lindex $sweeps 0]
        set paragraphs [list "The maximum toggle rate of a divider is its maximum input frequency, [lindex $sources 0], and the self-oscillation fosc_ghz of div_selfosc for $cell, both from `signoff sim` on the extracted netlists. The sweep drives CLK $drive, with [load_phrase [dict get $run load]] on I and Q, and $judgement. $kit" \
            [load_text [lmap run $runs {dict get $run load}]]]
    } else {
        set parts [lmap source $sources run $sweeps {format "%s with %s" $source [load_phrase [dict get $run load]]}]
        set paragraphs [list "The maximum toggle rate of a divider is its maximum input frequency, [join $parts { and }], and the self-oscillation is fosc_ghz of div_selfosc for $cell with [load_phrase [dict get $selfosc load]], all from `signoff sim` on the extracted netlists. Each sweep drives CLK $drive, with its load on I and Q, and $judgement. $kit" \
            [load_text [lmap run $runs {dict get $run load}]]]
    }

    set run [lindex $sweeps 0]
    set label [sweep_label $runs $run]
    set what [expr {[llength $sweeps] == 1 ? "divider's input frequency" : "divider's input frequency with [load_phrase [dict get $run load]]"}]
    lappend paragraphs [corner_text $what GHz [dict get $rows $label tt] [dict get $rows $label slow] $devices]
    return [join $paragraphs "\n\n"]
}

# what each load of the runs is, in their order, from the bench's own numbers
proc datasheet::load_text {loads} {
    set sentences {}
    set seen {}
    foreach load $loads {
        if {$load in $seen} {
            continue
        }
        lappend seen $load
        switch -- $load {
            slice {
                lappend sentences "The slice load is one extracted cml_ef_2 on each of I and Q, with its inputs on the pair and its outputs on its own rppd sinks, which is the slice abutted at the right of the divider in the 58 GHz front."
            }
            budget {
                lappend sentences "The load budget is that of an L0 output in template/slice.tcl, [budget_words 0 divider's]. [heavier_words divider {input frequency}]"
            }
            default {
                error "unknown load $load"
            }
        }
    }
    return [join $sentences " "]
}

# an output's load budget from the template, L0 (level 0) or L1 (level 1)
proc datasheet::budget_words {level {owner ""}} {
    set budget [dict get [divider::template] load_budget]
    set wire [dict get $budget wire_um]
    set pair_wire [format "%g um of pair wire (%.1f fF to ground on each wire and %.1f fF between the wires)" \
        $wire [expr {$wire * [dict get $budget ground_ff_per_um]}] [expr {$wire * [dict get $budget coupling_ff_per_um]}]]
    switch -- $level {
        0 {
            return "[dict get $budget bases] upper-pair bases on each wire, each pair with its collectors on VCC and its emitters over a clock device held on and a tail with the $owner own degeneration, and $pair_wire"
        }
        1 {
            return "[dict get $budget bases] pair bases on each wire, each pair on a degenerated tail of its own with its collectors on VCC, and $pair_wire"
        }
    }
    error "no load budget of level $level"
}

# what a real upper pair does to a figure measured with the L0 budget
proc datasheet::heavier_words {cell figure} {
    return "No gain multiplies the base-collector capacitance of a pair whose collectors are on VCC. An upper pair with its collectors on its load resistors, such as the data pair of a latch, is a heavier load, under which the $cell reaches a lower $figure than with the budget."
}

# the tt capacitances of a divider's clock pins in the Liberty: {pin ff ...}
proc datasheet::clock_pins {libdir divider} {
    variable corners
    lassign [read_cell [file join $libdir [dict get $corners tt library].lib] $divider] library cell
    set pins {}
    foreach pin {CLK CLK_N} {
        lappend pins $pin [format_ff [capacitance $library $cell $pin]]
    }
    return $pins
}

# the wiring section of a drive 4 latch or divider
proc datasheet::budget_text {cell budget_rows revision} {
    variable projection
    set lines [list "## Wiring against the drive 4 table" "" \
        "Wiring is the capacitance of a net in build/extracted/$cell.spice, the netlist of `signoff extract`, summed by char/wiring.tcl without the devices' own and without the output's load budget, so it is the same at both corners. Each net is held to its class in the drive 4 wiring table of $projection, which benches/div_project.tcl wrote at revision $revision. The target of a class is drive 2's extracted wiring and its limit the break-even factor of the projection at tt times that wiring, and where the table gives a span over the nets of drive 2, its greater end is used. A net is within the target at or under the target, within the limit at or under the limit, and over the limit above it." \
        "" "| Net | Part | Wiring (fF) | Target (fF) | Limit (fF) | Against the table |" "|---|---|---|---|---|---|"]
    foreach row $budget_rows {
        dict with row {
            lappend lines [format "| %s | %s | %.2f | %.1f | %.1f | %s |" $net $part $value $target $limit $word]
        }
    }
    return [join $lines \n]
}

# where a measured ratio lies against the two that the devices give, in percent
proc datasheet::ratio_words {measured load ft} {
    set near [expr {abs($measured - $ft) <= abs($measured - $load) ? "the transit frequency's" : "the load's"}]
    if {$measured < min($load, $ft)} {
        return "lies below both"
    }
    if {$measured > max($load, $ft)} {
        return "lies above both"
    }
    return "lies between the two, nearer $near"
}

# the slow corner against tt from the devices bench, for a figure that
# falls from tt to slow
proc datasheet::corner_text {what unit tt slow devices {below ""}} {
    set figures [dict get $devices figures]
    foreach name {tail_ma load_ohm rppd_ohm_square swing_v ft_ghz vdd degeneration_v} {
        set $name [list [dict get $figures tt $name] [dict get $figures slow $name]]
    }
    set ratio [expr {100.0 * $slow / $tt}]
    set load_speed [expr {100.0 * [lindex $load_ohm 0] / [lindex $load_ohm 1]}]
    set ft_speed [expr {100.0 * [lindex $ft_ghz 1] / [lindex $ft_ghz 0]}]
    set pair {apply {{values format} {format "$format against $format" [lindex $values 1] [lindex $values 0]}}}
    return [format "At slow the %s reaches %.0f%% of its tt figure (%s against %s %s). The devices bench (`%s`) gives the causes at both corners. The bias makes the tail current follow 1/R of rppd, and its degeneration voltage falls with the supply (VCC of %s V) and the temperature to %s V, so a drive 2 tail carries %s mA into a load of %s ohm (rppd of %s ohm per square), which makes %s V of swing. The same capacitances are charged through that load, which alone would leave %.0f%% of the tt speed, and the npn13G2 at the tail current has a transit frequency of %s GHz, %.0f%% of its tt figure, at the wcs HBT corner and 85 C. The measured %.0f%% %s." \
        $what $ratio $slow $tt $unit [dict get $devices command] [{*}$pair $vdd %.4g] [{*}$pair $degeneration_v %.3f] \
        [{*}$pair $tail_ma %.3f] [{*}$pair $load_ohm %.1f] [{*}$pair $rppd_ohm_square %.1f] [{*}$pair $swing_v %.3f] \
        $load_speed [{*}$pair $ft_ghz %.0f] $ft_speed $ratio \
        [string cat [ratio_words $ratio $load_speed $ft_speed] \
            [expr {$below ne "" && $ratio < min($load_speed, $ft_speed) ? ", $below" : ""}]]]
}

# the toggle rate of a follower or latch, as its bench measures it; a
# follower's rate also holds clock, the divider that it clocks and its clock pins
proc datasheet::rate_text {kind rate} {
    set command [dict get $rate command]
    set swings [lmap corner {tt slow} {format %.3f [dict get $rate figures $corner swing_v]}]
    switch -- $kind {
        follower {
            if {![dict exists $rate clock]} {
                error "the follower's page needs the clock pins of the divider that it clocks"
            }
            lassign [dict get $rate clock] divider pins
            set definition "The maximum toggle rate of a follower is the highest input frequency at which every output wire still reaches the specification's swing of 0.25 V with its load budget. The [dict get $rate bench] bench (`$command`) drives A and A_N with a sine of the nominal 0.30 V peak to peak on each wire through the load resistance of the drive, with the L1 load budget on Y and Y_N, [budget_words 1]. A divider's clock pair is a heavier load (CLK and CLK_N of $divider are [dict get $pins CLK] and [dict get $pins CLK_N] fF at tt in the Liberty), so a follower that clocks a divider keeps 0.25 V of swing only to a lower frequency. The divider's own maximum input frequency is measured through the follower of its drive, and the divider's page gives it."
        }
        latch {
            set definition "The maximum toggle rate of a latch is the highest clock frequency at which it passes data that changes in every clock cycle. The [dict get $rate bench] bench (`$command`) clocks the latch through a follower of its drive from a 250 mV peak-to-peak sine on each wire through 150 ohm, as the divider sweep does, and drives D and D_N with a sine of the nominal 0.30 V at half the clock frequency that crosses while the latch holds. A point passes when Q crosses once in every clock period, stays locked to the clock, and every output wire reaches the specification's swing of 0.25 V with the L0 load budget on Q and Q_N, [budget_words 0 latch's]. [heavier_words latch {toggle rate}] The kit's figure is its latch with the same data, the larger of its GATE to Q delay plus the setup of D and twice its least gate pulse, from its own Liberty at the slews and load above."
        }
    }
    set start [lmap corner {tt slow} {lindex [dict get $rate points $corner] 0}]
    if {[lindex $start 0 0] != [lindex $start 1 0]} {
        error "the toggle searches of [dict get $rate bench] start at [lindex $start 0 0] and [lindex $start 1 0] GHz"
    }
    return [format "%s The search steps in frequency with a fixed count on the extracted netlist at each corner of `signoff sim`, and the least wire swing at the highest passing point is %s V at tt and %s V at slow. At the search's first point, %g GHz, the least wire swing is %.3f V at tt and %.3f V at slow, which is the margin over 0.25 V that each corner has to lose." \
        $definition {*}$swings [lindex $start 0 0] [lindex $start 0 2] [lindex $start 1 2]]
}

proc datasheet::lock_text {cell lock} {
    dict with lock {
        return [format "Over %d mismatch samples at tt (the kit's _mismatch model sections with seeds 1 to %d, as the div_lock row of signoff draws them), with %s on I and Q, every sample of %s stays locked up to %.1f GHz, and %d of %d stay locked at the nominal maximum toggle rate of %.1f GHz (`tclsh benches/div_lock_search.tcl %s %s` at revision %s, whose report `make lock` keeps in %s)." \
            $samples $samples [load_phrase $load] $cell $all_locked_ghz $locked_at_nominal $samples $nominal_ghz $cell [format %g $nominal_ghz] $revision $path]
    }
}

proc datasheet::sensitivity_text {cell sensitivity sweep selfosc} {
    set figures [dict get $sensitivity figures]
    set fmax [dict get $sweep figures]
    set least {}
    foreach corner {tt slow} {
        lassign [sensitivity::lowest [dict get $sensitivity curves $corner]] ghz millivolts bound
        if {abs($millivolts - [dict get $figures $corner least_mv_min]) > 0.5} {
            error "the $corner curve's least point of $millivolts mV is not the bench's least_mv_min"
        }
        lappend least [format "%s mV at %.2f GHz at %s" [amplitude_words $millivolts $bound] $ghz $corner]
        lappend twice [format %.1f [expr {2 * [dict get $selfosc figures $corner]}]]
    }
    return [format "The input sensitivity is the least amplitude of the sine source, peak to peak on each wire behind %g ohm at the follower's input, at which the divider stays locked by the sweep's point judgement. The %s bench (`%s`, whose runs `make sensitivity` keeps in %s, at revision %s) finds it on a grid of two frequencies per octave from 1 GHz, each by six halvings on a log scale between 4 and 512 mV (a last step of a factor of 1.08, so the threshold lies between the figure over 1.08 and the figure), up to the first frequency past the curve's low point that needs more than 250 mV. It then finds the two frequencies at which the curve crosses 250 mV by five halvings in frequency on a log scale. The divider divides a 250 mV sine from %.2f GHz at tt and %.2f GHz at slow up to %.2f and %.2f GHz, against a maximum toggle rate of %.1f and %.1f GHz in the sweep. Its least amplitude on the grid is %s, where twice the self-oscillation frequency is %s GHz at tt and %s GHz at slow. The dip around that frequency is narrower than the grid's half octave, so the least figure depends on how near a grid point falls to it. Below the lowest frequency a sine moves too slowly through the clock pair's switching range, and the divider counts extra edges, so a slower clock must have square edges." \
        $divider::drive_ohm [dict get $sensitivity bench] [dict get $sensitivity command] \
        [dict get $sensitivity kept] [dict get $sensitivity revision] \
        [dict get $figures tt lowest_ghz] [dict get $figures slow lowest_ghz] \
        [dict get $figures tt highest_ghz] [dict get $figures slow highest_ghz] \
        [dict get $fmax tt] [dict get $fmax slow] [join $least { and }] {*}$twice]
}

# parts: rows ports runs budget_rows revision phase judged rate devices sensitivity lock
proc datasheet::page {cell parts} {
    variable cells
    variable slew
    variable load
    variable constraint_slew
    set spec [dict get $cells $cell]
    set kit [dict get $spec kit]
    dict with parts {}
    set lines [list "<!-- generated by char/datasheet.tcl from lib/, lef/, signoff/cml.toml, the bench runs and the kit's Liberty -->" \
        "# $cell" "" "[dict get $spec title]." "" "## Ports" "" [port_table $cell $ports] "" \
        "## Measured figures" "" \
        "Figures of the extracted layout at the library's two corners, beside the kit's $kit at its own typical (1.2 V, 25 C) and slow (1.08 V, 125 C) corners." \
        "" "| Figure | tt | slow | $kit typ | $kit slow |" "|---|---|---|---|---|"]
    dict for {name values} $rows {
        set cells_text {}
        foreach key {tt slow kit_tt kit_slow} {
            # kept as text, so that a figure keeps its trailing zeros
            if {[dict exists $values $key]} {
                lappend cells_text [dict get $values $key]
            } else {
                lappend cells_text n/a
            }
        }
        lappend lines "| $name | [join $cells_text { | }] |"
    }
    if {[dict exists $spec budget]} {
        lappend lines "" [budget_text $cell $budget_rows $revision]
    }
    if {[dict exists $spec sensitivity]} {
        lappend lines "" "## Input sensitivity" "" [sensitivity_table $sensitivity] "" \
            "!\[Least input amplitude against frequency of $cell at tt and slow\](${cell}_sensitivity.svg)"
    }

    lappend lines "" "## Sources" "" \
        "Delays and slews are interpolated in the Liberty tables at $slew ps of input slew and $load fF of load, setup and hold at $constraint_slew ps of clock and data slew. The library's own figures come from lib/cml_tt_3p30V_25C.lib and lib/cml_slow_3p135V_85C.lib, which `make liberty` writes from ngspice runs of char/characterise.tcl on the netlist of `signoff extract`. Its delays and slews are taken at the crossing of the two wires of a pair, the kit's at 50% and 20 to 80% of its rail. Pin capacitances are those of the Liberty, and pin levels those of signoff/cml.toml, with which the logic check drives each input and judges each output." \
        "" "Swing is the settled high level less the settled low level of each wire in the swing bench (benches/swing.sp), from `signoff sim signoff/cml.toml swing` at 3.3 V (tt) and 3.135 V (slow), with the output's load budget on it. The kit's swing is its supply. Supply current is the Liberty static power over VCC, which for a CML cell is its tail and follower current. The area is the LEF size of the slice, which includes its share of rails, taps and tracks."
    if {[llength $judged] > 0} {
        lappend lines "" [balance_text $judged]
    }
    if {[dict exists $spec rate]} {
        set label [rate_label [dict get $spec rate kind]]
        lappend lines "" [rate_text [dict get $spec rate kind] $rate] "" \
            [corner_text "[expr {[dict get $spec rate kind] eq "latch" ? "latch" : "follower"}]'s toggle rate" GHz \
                [dict get $rows $label tt] [dict get $rows $label slow] $devices \
                "because the rate is set by the swing, which starts with less margin over 0.25 V at slow"]
    }
    if {[dict exists $spec sweeps]} {
        lappend lines "" [toggle_text $cell $rows $runs $devices]
        lappend lines "" [lock_text $cell $lock]
    }
    if {[dict exists $spec sensitivity]} {
        lappend lines "" [sensitivity_text $cell $sensitivity [lindex $runs 0] [lindex $runs end]]
    }
    if {[dict exists $spec phase]} {
        lappend lines "" [phase_text $phase]
    }
    if {[llength [dict get $spec wiring]] > 0} {
        lappend lines "" "Wiring is the capacitance of a net in the netlist of `signoff extract` (char/wiring.tcl), without the devices' own and without the output's load budget, so it is the same at both corners."
    }
    return [join $lines \n]
}

proc datasheet::main {argv} {
    variable here
    variable cells
    variable projection
    variable pending
    global env
    if {[llength $argv] != 4} {
        error "usage: tclsh char/datasheet.tcl CELL OUTDIR LIBDIR SWING_RUNS"
    }
    lassign $argv cell outdir libdir swing_runs
    if {![dict exists $cells $cell]} {
        error "no datasheet entry for $cell"
    }
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set root [file dirname $here]
    set spec [dict get $cells $cell]
    set parts [dict create rows [figures $cell $root $libdir $swing_runs $env(PDK_ROOT)] \
        ports [port_rows $cell $root $libdir $env(PDK_ROOT)] runs {} phase {} budget_rows {} revision "" \
        judged [balance $cell $libdir [listed_pairs [file join $root $pending]]] \
        devices [sim_run $root devices {tail_ma load_ohm rppd_ohm_square swing_v ft_ghz vdd degeneration_v}]]
    if {[dict exists $spec sweeps]} {
        dict set parts runs [divider_runs $cell $root [dict get $spec sweeps]]
        dict set parts lock [divider_lock $cell $root [dict get $parts runs]]
    }
    if {[dict exists $spec rate]} {
        dict set parts rate [rate_run $root [dict get $spec rate bench]]
        if {[dict exists $spec rate clocks]} {
            set divider [dict get $spec rate clocks]
            dict set parts rate clock [list $divider [clock_pins $libdir $divider]]
        }
    }
    if {[dict exists $spec sensitivity]} {
        dict set parts sensitivity [sensitivity_run $root [dict get $spec sensitivity]]
    }
    if {[dict exists $spec phase]} {
        dict set parts phase [phase_run $cell $root [dict get $spec phase]]
    }
    if {[dict exists $spec budget]} {
        lassign [projection_table [file join $root $projection]] revision table
        dict set parts revision $revision
        dict set parts budget_rows [budget_rows [file join $root build extracted $cell.spice] [dict get $spec budget] $table]
    }
    file mkdir $outdir
    set channel [open [file join $outdir $cell.md] w]
    puts $channel [page $cell $parts]
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::main $argv} message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
}
