source [file join $root benches lib divider.tcl]
source [file join $root benches div_project.tcl]
set divider_cases [file join $cases divider]

# synthetic crossings at 60 GHz, window as the sweep places it
set divider_period [expr {1e-9 / 60.0}]
set divider_start [expr {20.5 * $divider_period}]

proc divider_inputs {} {
    set inputs {}
    for {set index 0} {$index < 90} {incr index} {
        lappend inputs [expr {$index * $::divider_period}]
    }
    return $inputs
}

# one output edge every two input periods; phase is a command prefix taking
# the edge's place in the window (0 to 31), -1 before it and 32 after it
proc divider_outputs {phase} {
    set edges {}
    for {set index -1} {$index <= 32} {incr index} {
        set cycle [expr {21 + 2 * $index + [{*}$phase $index]}]
        lappend edges [expr {$cycle * $::divider_period}]
    }
    return $edges
}

proc divider_fixed {value index} {
    return $value
}

# linear drift over the window edges, centred on a phase
proc divider_drift {centre total index} {
    set place [expr {min(max($index, 0), 31)}]
    return [expr {$centre - $total / 2.0 + $total * $place / 31.0}]
}

proc divider_judge {outputs} {
    divider::judge [divider_inputs] $outputs $::divider_period $::divider_start
}

# the netlists of the schematics, cells first; extra lines go at the end
proc divider_cells {dir {extra {}}} {
    set text ""
    foreach cell {cml_bias_2 cml_ef_2 cml_latch_2 cml_div2_2} {
        append text [ngspice::slurp [file join $::root build xschem $cell.spice]] \n
    }
    append text [join $extra \n] \n
    write_file [file join $dir cells.spice] $text
}

# the projected drive 4 cells of the extracted netlists
proc divider_projected {dir factor} {
    write_file [file join $dir cells.spice] [project::cells [file join $::root build extracted] $factor]
}

proc divider_count {text pattern} {
    llength [lsearch -all -regexp [split $text \n] $pattern]
}

# count and lock
case divider_locked_passes {
    set result [divider_judge [divider_outputs {divider_fixed 0.4}]]
    check {[dict get $result pass] == 1} $result
    check {[dict get $result edges] == 32}
    check {[dict get $result spread] < 1e-9}
}

case divider_free_running_fails {
    # 0.4% above half the input frequency: 32 edges in the window, drifting
    set edges {}
    for {set index 0} {$index < 35} {incr index} {
        lappend edges [expr {(19.4 + $index * 2.0 / 1.004) * $divider_period}]
    }
    set result [divider_judge $edges]
    check {[dict get $result pass] == 0} $result
    check {[dict get $result edges] == 32} $result
    check {[string match "not locked*" [dict get $result reason]]} $result
}

case divider_missing_edge_fails {
    set edges [lreplace [divider_outputs {divider_fixed 0.4}] 12 12]
    set result [divider_judge $edges]
    check {[dict get $result pass] == 0} $result
    check {[string match "*4 input periods apart*" [dict get $result reason]]} $result
}

case divider_extra_edge_fails {
    set edges [divider_outputs {divider_fixed 0.4}]
    set edges [lsort -real [linsert $edges 0 [expr {[lindex $edges 10] + 0.9 * $divider_period}]]]
    set result [divider_judge $edges]
    check {[dict get $result pass] == 0} $result
    check {[string match "*1 input periods apart*" [dict get $result reason]]} $result
}

case divider_without_output_fails {
    check {[dict get [divider_judge {}] pass] == 0}
    set edges [lrange [divider_outputs {divider_fixed 0.4}] 1 end]
    check {[dict get [divider_judge $edges] pass] == 0}
}

case divider_lock_just_past_limit {
    foreach centre {0.5 0.0 0.97} {
        foreach sense {1 -1} {
            set inside [divider_judge [divider_outputs [list divider_drift $centre [expr {$sense * 0.149}]]]]
            set outside [divider_judge [divider_outputs [list divider_drift $centre [expr {$sense * 0.151}]]]]
            check {[dict get $inside pass] == 1} "$centre $sense $inside"
            check {abs([dict get $inside spread] - 0.149) < 1e-6} "$centre $sense $inside"
            check {[dict get $outside pass] == 0} "$centre $sense $outside"
            check {abs([dict get $outside spread] - 0.151) < 1e-6} "$centre $sense $outside"
        }
    }
}

case divider_spread_on_circle {
    check {abs([divider::circular_spread {0.98 0.02}] - 0.04) < 1e-12}
    check {abs([divider::circular_spread {0.02 0.98}] - 0.04) < 1e-12}
    check {abs([divider::circular_spread {0.1 0.3 0.2}] - 0.2) < 1e-12}
    check {abs([divider::circular_spread {1.05 0.95}] - 0.1) < 1e-12}
    raises {divider::circular_spread {}} "no phases"
}

case divider_broken_input_raises {
    set inputs [lreplace [divider_inputs] 40 40]
    raises {divider::judge $inputs [divider_outputs {divider_fixed 0.4}] $divider_period $divider_start} \
        "input holds 63 *"
}

# phase of Q: I's edges at 21.4 input periods and every two after, so the
# output period is 33.33 ps at 60 GHz
proc divider_quadratures {shift} {
    lmap edge [divider_outputs {divider_fixed 0.4}] {expr {$edge + $shift * $::divider_period}}
}

proc divider_phase {quadratures} {
    divider::phase [divider_outputs {divider_fixed 0.4}] $quadratures $::divider_period $::divider_start
}

case divider_phase_q_leads {
    # 0.45 input periods early: -7.5 ps, -7.5 / 33.33 * 360 = -81 degrees
    set phase [divider_phase [divider_quadratures -0.45]]
    check {abs([dict get $phase offset] + 7.5e-12) < 1e-18} $phase
    check {abs([dict get $phase degrees] + 81.0) < 1e-6} $phase
    check {[dict get $phase edges] == 32} $phase
}

case divider_phase_q_lags {
    # 0.3 input periods late: +5 ps, +54 degrees
    set phase [divider_phase [divider_quadratures 0.3]]
    check {abs([dict get $phase offset] - 5e-12) < 1e-18} $phase
    check {abs([dict get $phase degrees] - 54.0) < 1e-6} $phase
}

case divider_phase_near_half_period {
    # 0.999 input periods either way: 180 * 0.999 = 179.82 degrees
    set phase [divider_phase [divider_quadratures 0.999]]
    check {abs([dict get $phase degrees] - 179.82) < 1e-6} $phase
    set phase [divider_phase [divider_quadratures -0.999]]
    check {abs([dict get $phase degrees] + 179.82) < 1e-6} $phase
}

case divider_phase_broken_quadrature_fails {
    set quadratures [divider_quadratures -0.5]
    raises {divider_phase [lreplace $quadratures 15 15]} "Q has 0 rising crossings within half an output period*"
    raises {divider_phase [lsort -real [linsert $quadratures 0 [expr {[lindex $quadratures 15] + 0.2 * $divider_period}]]]} \
        "Q has 2 rising crossings*"
    raises {divider_phase {}} "Q has 0 rising crossings*"
    raises {divider::phase {} $quadratures $divider_period $divider_start} "I has no rising crossing*"

    # Q drifting against I over the window
    set drifting [lmap edge $quadratures index [lsearch -all $quadratures *] {expr {$edge + 0.006 * $index * $divider_period}}]
    raises {divider_phase $drifting} "Q is not locked to I*"
}

case divider_phase_lock_just_past_limit {
    # the 32 window edges are list places 1 to 32, so the spread is 31 steps
    foreach total {0.149 0.151} {
        set quadratures [divider_quadratures -0.5]
        set drifting [lmap edge $quadratures index [lsearch -all $quadratures *] {
            expr {$edge + $total * min(max($index - 1, 0), 31) / 31.0 * $divider_period}
        }]
        if {$total < 0.15} {
            set phase [divider_phase $drifting]
            check {abs([dict get $phase offset] / $divider_period + 0.5) < 0.075 + 1e-9} $phase
        } else {
            raises {divider_phase $drifting} "Q is not locked to I: its offset spreads over 0.1510 *"
        }
    }
}

# a sweep point's trace with sines on I and Q, the output period 40 ps at 50 GHz
# and I rising at 3 ps and every 40 ps after
proc divider_phase_trace {dir q_shift_ps {columns {input output quadrature}}} {
    lassign [divider::point_times 50.0] period start stop step
    set lines [list " time [join $columns]"]
    set count [expr {round($stop / $step) + 1}]
    for {set index 0} {$index < $count} {incr index} {
        set time [expr {$index * $step}]
        set values [dict create \
            input [expr {0.2 * sin(6.283185307179586 * $time / $period)}] \
            output [expr {0.3 * sin(6.283185307179586 * ($time - 3e-12) / 40e-12)}] \
            quadrature [expr {0.3 * sin(6.283185307179586 * ($time - 3e-12 - $q_shift_ps * 1e-12) / 40e-12)}]]
        lappend lines [join [list [format %.10e $time] {*}[lmap column $columns {format %.10e [dict get $values $column]}]]]
    }
    write_file [file join $dir [divider::point_name 50.0].txt] [join $lines \n]
}

case divider_phase_of_point_trace {
    # Q 9 ps ahead: -9 / 40 * 360 = -81 degrees; 9 ps behind: +81
    set dir [fresh_dir divider_phase_trace]
    divider_phase_trace $dir -9.0
    set phase [divider::phase_of_point $dir 50.0]
    check {abs([dict get $phase offset] + 9e-12) < 2e-15 && abs([dict get $phase degrees] + 81.0) < 0.02} $phase
    check {[dict get $phase ghz] == 50.0 && abs([dict get $phase period] - 40e-12) < 1e-24} $phase
    divider_phase_trace $dir 9.0
    set phase [divider::phase_of_point $dir 50.0]
    check {abs([dict get $phase offset] - 9e-12) < 2e-15 && abs([dict get $phase degrees] - 81.0) < 0.02} $phase
}

case divider_phase_of_point_broken_trace {
    set dir [fresh_dir divider_phase_broken]
    raises {divider::phase_of_point $dir 50.0} "no trace *"
    divider_phase_trace $dir -9.0 {input output}
    raises {divider::phase_of_point $dir 50.0} "no vector quadrature*"
    set path [file join $dir [divider::point_name 50.0].txt]
    divider_phase_trace $dir -9.0
    set text [ngspice::slurp $path]
    write_file $path [string replace $text [string last e $text] [string last e $text] x]
    raises {divider::phase_of_point $dir 50.0} "*garbled*"
    write_file $path [join [lrange [split $text \n] 0 2000] \n]
    raises {divider::phase_of_point $dir 50.0} "*ends at*"
}

# traces
case divider_trace_good {
    set trace [divider::read_trace [file join $divider_cases good.txt] 4e-12 1e-12]
    check {[llength [divider::column $trace output]] == 5}
    set times [divider::column $trace time]
    set rising [divider::crossings $times [divider::column $trace output]]
    set falling [divider::crossings $times [divider::column $trace input] fall]
    check {[llength $rising] == 1 && abs($rising - 2.5e-12) < 1e-24} $rising
    check {[llength $falling] == 1 && abs($falling - 1.4e-12) < 1e-24} $falling
}

case divider_trace_repeated_breakpoint {
    set trace [divider::read_trace [file join $divider_cases repeated.txt] 4e-12 1e-12]
    check {[divider::column $trace time] eq {0.0000000000e+00 1.0000000000e-12 2.0000000000e-12 3.0000000000e-12 4.0000000000e-12}}
    check {[lindex [divider::column $trace output] 2] == -5e-2}
}

# the characteriser's reading of the same trace keeps a repeated time an error
case wrdata_repeated_time_modes {
    set text [ngspice::slurp [file join $divider_cases repeated.txt]]
    raises {ngspice::wrdata $text repeated.txt} "*time does not increase*"
    raises {ngspice::wrdata $text repeated.txt keep} "repeated must be error or drop*"
    check {[llength [ngspice::column [ngspice::wrdata $text repeated.txt drop] time]] == 5}
}

case divider_trace_backwards {
    raises {divider::read_trace [file join $divider_cases backwards.txt] 4e-12} "*time does not increase*"
}

case divider_trace_without_vector {
    set trace [divider::read_trace [file join $divider_cases good.txt] 4e-12]
    raises {divider::column $trace clk} "no vector clk*"
}

case divider_trace_missing {
    raises {divider::read_trace [file join $divider_cases absent.txt] 4e-12} "no trace *"
}

case divider_trace_garbled {
    raises {divider::read_trace [file join $divider_cases garbled.txt] 4e-12} "*garbled*"
}

case divider_trace_nan {
    raises {divider::read_trace [file join $divider_cases nan.txt] 4e-12} "*garbled value*"
}

case divider_trace_truncated {
    raises {divider::read_trace [file join $divider_cases truncated.txt] 4e-12} "*ends at*"
}

case divider_trace_coarse_step {
    raises {divider::read_trace [file join $divider_cases good.txt] 4e-12 0.9e-12} "*more than*"
}

# search
proc divider_below {limit ghz} {
    lappend ::divider_asked $ghz
    expr {$ghz <= $limit}
}

proc divider_pattern {passes ghz} {
    lappend ::divider_asked $ghz
    foreach {low high} $passes {
        if {$ghz >= $low && $ghz < $high} {
            return 1
        }
    }
    return 0
}

case divider_search_pass_then_fail {
    set ::divider_asked {}
    set found [divider::search {divider_below 60.3}]
    check {[dict get $found fmax] == 60.0} $found
    check {[dict get $found step] == 0.5} $found
    check {$::divider_asked eq {5.0 21.0 37.0 53.0 69.0 61.0 57.0 59.0 60.0 60.5}} $::divider_asked
}

case divider_search_first_point_fails {
    set ::divider_asked {}
    set found [divider::search {divider_pattern {10 200}}]
    check {[dict get $found fmax] == 0} $found
    check {$::divider_asked eq {5.0}}
}

case divider_search_fail_below_a_pass {
    # a failure at 21 GHz holds the figure below it, whatever passes above
    set ::divider_asked {}
    set found [divider::search {divider_pattern {0 20.7 30 200}}]
    check {[dict get $found fmax] == 20.5} $found
    check {[llength $::divider_asked] == 7}
}

case divider_search_pass_above_a_fail {
    set ::divider_asked {}
    set found [divider::search {divider_pattern {0 72 76 80}}]
    check {[dict get $found fmax] == 79.5} $found
    check {$::divider_asked eq {5.0 21.0 37.0 53.0 69.0 85.0 77.0 81.0 79.0 80.0 79.5}} $::divider_asked
}

case divider_search_without_failure {
    set ::divider_asked {}
    raises {divider::search {divider_pattern {0 1000}}} "no failing point up to 197.0 GHz"
    check {[llength $::divider_asked] == 13}
}

# self-oscillation
proc divider_free_trace {frequency amplitude decay} {
    set times {}
    set values {}
    for {set index 0} {$index <= 20000} {incr index} {
        set time [expr {$index * 1e-13}]
        lappend times $time
        lappend values [expr {$amplitude * exp(-$decay * $time) * sin(6.283185307179586 * $frequency * $time)}]
    }
    return [list $times $values]
}

case divider_oscillation_frequency {
    lassign [divider_free_trace 23e9 0.5 0] times values
    set frequency [divider::oscillation $times $values 1e-9]
    check {abs($frequency - 23e9) < 23e6} $frequency
}

case divider_oscillation_dying_ring {
    lassign [divider_free_trace 23e9 0.5 4e9] times values
    check {[divider::oscillation $times $values 1e-9] == 0}
}

case divider_oscillation_still {
    lassign [divider_free_trace 23e9 0.0 0] times values
    check {[divider::oscillation $times $values 1e-9] == 0}
}

case divider_oscillation_too_few_edges {
    lassign [divider_free_trace 3e9 0.5 0] times values
    check {[divider::oscillation $times $values 1e-9] == 0}
}

# bench arguments, follower and load
case divider_cell_argument_missing {
    raises {divider::cells {}} "no divider cell given"
    raises {divider::cells {cml_div2_2 cml_div2_2}} "a divider cell is named twice*"
    check {[divider::cells {cml_div2_2 cml_div2_4}] eq {cml_div2_2 cml_div2_4}}
}

case divider_cell_unknown {
    set dir [fresh_dir divider_unknown]
    set cells [divider_cells $dir]
    raises {divider::setup $cells cml_latch_2} "unknown divider cell cml_latch_2: not a cml_div2 cell"
    raises {divider::setup $cells cml_div2_8} "unknown divider cell cml_div2_8: no subcircuit *"
    raises {divider::setup [file join $dir absent.spice] cml_div2_2} "no file *"
}

case divider_no_follower_of_drive {
    raises {divider::setup [file join $divider_cases cells_without_followers.spice] cml_div2_4} \
        "no follower of drive 4: no subcircuit cml_ef_4 *"
    raises {divider::setup [file join $divider_cases cells_without_followers.spice] cml_div2_3} \
        "no load for drive 3"
}

case divider_load_of_drive_2 {
    set dir [fresh_dir divider_load_2]
    set setup [divider::setup [divider_cells $dir] cml_div2_2]
    check {[dict get $setup follower] eq "cml_ef_2" && [dict get $setup load] eq "budget"} [dict remove $setup subcircuits]
    check {[dict get $setup kick_ma] == 1.0}

    # the degeneration of the latch's tail, two levels down in the schematic
    lassign [dict get $setup degeneration] width length
    check {abs($width - 3.2e-6) < 1e-12 && abs($length - 2.2e-6) < 1e-12} [dict get $setup degeneration]

    set deck [divider::deck $setup header.spice cells.spice 40e9 1e-9 1e-13 trace.txt]
    check {[string match "* cml_div2_2 driven through cml_ef_2 at 4e+10 Hz, budget load*" $deck]}
    check {[divider_count $deck {^xload_[iq]_[12][pnct] .* npn13G2 Nx=1$}] == 16}
    check {[divider_count $deck {^xload_[iq]_[12]r emitter_[iq]_[12] 0 0 rppd w=3.2e-06 l=2.2e-06 b=0$}] == 4}
    check {[divider_count $deck {^cload_(i|q)(p|n|pair) }] == 6}
    check {[divider_count $deck {cml_ef_2$}] == 1}
    check {[string first "ikick 0 i pulse(0 1m 2p 2p 2p 10p 1)" $deck] >= 0}
    check {[string first "xfollower a a_n clk clk_n vb vcc 0 cml_ef_2" $deck] >= 0}
}

case divider_load_of_drive_4 {
    set dir [fresh_dir divider_load_4]
    set setup [divider::setup [divider_projected $dir 1.0] cml_div2_4]
    check {[dict get $setup follower] eq "cml_ef_4" && [dict get $setup load] eq "slice"} [dict remove $setup subcircuits]
    check {[dict get $setup kick_ma] == 2.0}
    check {![dict exists $setup degeneration]}

    set deck [divider::deck $setup header.spice cells.spice 40e9 1e-9 1e-13 trace.txt]
    check {[string first "xload_i i i_n load_i_y load_i_y_n vb vcc 0 cml_ef_2" $deck] >= 0} $deck
    check {[string first "xload_q q q_n load_q_y load_q_y_n vb vcc 0 cml_ef_2" $deck] >= 0} $deck
    check {[divider_count $deck {^xload_}] == 2 && [divider_count $deck {^cload_|^vload_}] == 0}
    check {[string first "ikick 0 i pulse(0 2m 2p 2p 2p 10p 1)" $deck] >= 0}
    check {[string first "xdut clk clk_n i i_n q q_n vb vcc 0 cml_div2_4" $deck] >= 0}
}

# a load word on the command line takes the place of the drive's own load
case divider_load_word {
    check {[divider::arguments {cml_div2_4 budget}] eq {cml_div2_4 budget}}
    check {[divider::arguments {budget cml_div2_4}] eq {cml_div2_4 budget}}
    check {[divider::arguments {cml_div2_4}] eq {cml_div2_4 {}}}
    raises {divider::arguments {cml_div2_4 heavy}} "unknown load heavy: not one of budget, slice"
    raises {divider::arguments {cml_div2_4 budget slice}} "more than one load word: budget slice"
    raises {divider::arguments {budget}} "no divider cell given"
    set dir [fresh_dir divider_load_word]
    raises {divider::setup [divider_cells $dir] cml_div2_2 heavy} "unknown load heavy*"
    set setup [divider::setup [divider_cells $dir] cml_div2_2 slice]
    check {[dict get $setup load] eq "slice" && ![dict exists $setup degeneration]}
}

case divider_budget_load_of_drive_4 {
    set dir [fresh_dir divider_budget_4]
    set setup [divider::setup [divider_projected $dir 1.0] cml_div2_4 budget]
    check {[dict get $setup follower] eq "cml_ef_4" && [dict get $setup load] eq "budget"} [dict remove $setup subcircuits]
    check {[dict get $setup kick_ma] == 2.0}
    lassign [dict get $setup degeneration] width length
    check {abs($width - 3.2e-6) < 1e-12 && abs($length - 2.2e-6) < 1e-12} [dict get $setup degeneration]

    set deck [divider::deck $setup header.spice cells.spice 40e9 1e-9 1e-13 trace.txt]
    check {[string match "* cml_div2_4 driven through cml_ef_4 at 4e+10 Hz, budget load*" $deck]}
    check {[divider_count $deck {^xload_[iq]_[12][pnct] .* npn13G2 Nx=1$}] == 16}
    check {[divider_count $deck {^xload_[iq]_[12]r emitter_[iq]_[12] 0 0 rppd w=3.2e-06 l=2.2e-06 b=0$}] == 4}
    check {[divider_count $deck {^cload_(i|q)(p|n|pair) }] == 6}
    check {[divider_count $deck {cml_ef_2$}] == 0}
}

case divider_bench_bad_load_word {
    set dir [fresh_dir divider_bad_load]
    lassign [run_bench div_sweep.tcl $dir [tt_header $dir] [divider_cells $dir] cml_div2_2 heavy] status output errors
    check {$status != 0}
    check {![string match *fmax_in_ghz* $output]} $output
    check {[string match "div_sweep: unknown load heavy*" $errors]} $errors
    check {[glob -nocomplain -directory $dir div_sweep_*] eq ""}
}

case divider_degeneration_unequal_or_missing {
    raises {divider::setup [file join $divider_cases unequal_tails.spice] cml_div2_2} "cml_div2_2 has tails of unequal degeneration*"
    raises {divider::setup [file join $divider_cases no_degeneration.spice] cml_div2_2} "cml_div2_2 has no rppd from a tail emitter to VEE"
}

case divider_instance_by_port_name {
    set subcircuits [ngspice::subcircuits ".subckt cell B A\n.ends"]
    check {[divider::instance $subcircuits x1 cell {a n1 b n2}] eq "x1 n2 n1 cell"}
    raises {divider::instance $subcircuits x1 cell {a n1}} "cell has a port b that the deck does not connect"
}

# one figure for each divider in a log
case divider_figure_of_each_cell {
    set log "div_selfosc: cml_div2_2 through cml_ef_2, budget load\nfosc_ghz = 13.5\ndiv_selfosc: cml_div2_4 through cml_ef_4, slice load\nfosc_ghz = 21.25\n"
    check {[divider::figure_of $log cml_div2_2 fosc_ghz] == 13.5}
    check {[divider::figure_of $log cml_div2_4 fosc_ghz] == 21.25}
    set swapped "div_selfosc: cml_div2_4 through cml_ef_4, slice load\nfosc_ghz = 21.25\ndiv_selfosc: cml_div2_2 through cml_ef_2, budget load\nfosc_ghz = 13.5\n"
    check {[divider::figure_of $swapped cml_div2_2 fosc_ghz] == 13.5}
    check {[divider::figure_of $swapped cml_div2_4 fosc_ghz] == 21.25}
    raises {divider::figure_of $log cml_div2_8 fosc_ghz} "0 values of fosc_ghz for cml_div2_8"
    raises {divider::figure_of "$log\nfosc_ghz = 14" cml_div2_4 fosc_ghz} "2 values of fosc_ghz for cml_div2_4"
    raises {divider::figure_of [string map {21.25 nan} $log] cml_div2_4 fosc_ghz} "garbled fosc_ghz for cml_div2_4: nan"
}

# drive 4 projection: netlist transform
case project_drive4_counts {
    set text [project::drive4 [ngspice::slurp [file join $divider_cases extracted_div2_2.spice]] cml_div2_2 cml_div2_4 1.0]
    check {[divider_count $text {^\.subckt cml_div2_4 CLK CLK_N I I_N Q Q_N VB VCC VEE$}] == 1} $text
    check {[divider_count $text {^\.ends cml_div2_4$}] == 1}
    check {[divider_count $text {cml_div2_2}] == 1} $text
    check {[divider_count $text { npn13g2 nx=1$}] == 4}
    check {[divider_count $text { rppd }] == 4}
    check {[divider_count $text {^XQ7B tail VB emitter VEE npn13g2 nx=1$}] == 1} $text
    check {[divider_count $text {^X0B VEE emitter VEE rppd l=2.2u w=3.2u$}] == 1}
    check {[divider_count $text {^C}] == 3 && [divider_count $text {^Rfloat}] == 1}
}

case project_drive4_scaled_capacitor {
    set text [project::drive4 [ngspice::slurp [file join $divider_cases extracted_div2_2.spice]] cml_div2_2 cml_div2_4 1.3]
    check {[regexp -line {^Cw1 I I_N (\S+)$} $text -> value] && abs($value - 3.25e-15) < 1e-21} $text
    check {[regexp -line {^Cw0 CLK CLK_N (\S+)$} $text -> value] && abs($value - 10.4e-15) < 1e-21} $text
}

case project_drive4_without_wiring {
    set text [project::drive4 [ngspice::slurp [file join $divider_cases extracted_div2_2.spice]] cml_div2_2 cml_div2_4 0]
    check {[divider_count $text {^C\S+ \S+ \S+ 0$}] == 3} $text
}

case project_drive4_garbled {
    raises {project::drive4 [ngspice::slurp [file join $divider_cases garbled_capacitor.spice]] cml_div2_2 cml_div2_4 1.0} \
        "garbled capacitor line: Cw1 I I_N 2.5x-15"
    raises {project::drive4 "* c\n.subckt cml_div2_2 A\nC1 A 0\n.ends" cml_div2_2 cml_div2_4 1.0} "garbled capacitor line*"
    raises {project::drive4 [ngspice::slurp [file join $divider_cases nx2.spice]] cml_div2_2 cml_div2_4 1.0} "npn13G2 with Nx other than 1*"
    raises {project::drive4 ".subckt cml_div2_2 A\nM1 A A 0 0 nmos\n.ends" cml_div2_2 cml_div2_4 1.0} "unparsed line*"
    raises {project::drive4 ".subckt cml_div2_2 A\nX1 A 0 cml_ef_2\n.ends" cml_div2_2 cml_div2_4 1.0} "unparsed device line*"
    raises {project::drive4 ".subckt cml_ef_2 A\n.ends" cml_div2_2 cml_div2_4 1.0} "unexpected subcircuit*"
    raises {project::drive4 ".subckt cml_div2_2 A\nX1 A 0 0 rppd l=1u w=1u\nX1B A 0 0 rppd l=1u w=1u\n.ends" cml_div2_2 cml_div2_4 1.0} \
        "a repeated instance would take the name of X1B"
    raises {project::drive4 ".subckt cml_div2_2 A\nC1 A 0 1e-15" cml_div2_2 cml_div2_4 1.0} "*not one"
}

case project_missing_netlist {
    set dir [fresh_dir project_missing]
    raises {project::cells $dir 1.0} "no file *cml_bias_2.spice"
}

case project_cells_of_extracted {
    set extracted [file join $root build extracted]
    set text [project::cells $extracted 1.6]
    set subcircuits [ngspice::subcircuits $text]
    check {[lsort [dict keys $subcircuits]] eq {cml_bias_2 cml_div2_4 cml_ef_2 cml_ef_4}} [dict keys $subcircuits]

    # each capacitor of the divider 1.6 times, the follower's as extracted
    set divider [ngspice::slurp [file join $extracted cml_div2_2.spice]]
    set follower [ngspice::slurp [file join $extracted cml_ef_2.spice]]
    set sum 0.0
    foreach capacitor [wiring::capacitors $divider] {
        set sum [expr {$sum + [lindex $capacitor 2]}]
    }
    set projected 0.0
    foreach capacitor [wiring::capacitors [project::drive4 $divider cml_div2_2 cml_div2_4 1.6]] {
        set projected [expr {$projected + [lindex $capacitor 2]}]
    }
    check {abs($projected / $sum - 1.6) < 1e-5} "$projected $sum"
    set sum 0.0
    foreach capacitor [wiring::capacitors $follower] {
        set sum [expr {$sum + [lindex $capacitor 2]}]
    }
    set start [string first "\n.subckt cml_ef_4 " $text]
    set projected 0.0
    foreach capacitor [wiring::capacitors [string range $text $start [string first "\n.ends cml_ef_4" $text $start]+15]] {
        set projected [expr {$projected + [lindex $capacitor 2]}]
    }
    check {$start > 0 && abs($projected / $sum - 1.0) < 1e-5} "$projected $sum"
    check {[divider_count $text {npn13g2}] == [divider_count [ngspice::slurp [file join $extracted cml_bias_2.spice]] npn13g2] + 3 * [divider_count $follower npn13g2] + 2 * [divider_count $divider npn13g2]}
}

# corner headers in signoff's form from the locked limits
case project_corner_headers {
    set path [file join $root signoff cml.limits.toml]
    set corners [config::corners [ngspice::slurp $path] $path]
    set models /kit/models
    check {[project::header [dict get $corners tt] $models] eq [join {
        "* tt" ".lib /kit/models/cornerMOSlv.lib mos_tt" ".lib /kit/models/cornerMOShv.lib mos_tt"
        ".lib /kit/models/cornerRES.lib res_typ" ".lib /kit/models/cornerCAP.lib cap_typ"
        ".lib /kit/models/cornerHBT.lib hbt_typ" ".lib /kit/models/cornerDIO.lib dio_tt"
        ".include /kit/models/sg13g2_bondpad.lib" ".option seed=1" ".temp 25" ".param vdd=3.3"} \n]}
    set slow [split [project::header [dict get $corners slow] $models] \n]
    foreach line {"* slow" ".lib /kit/models/cornerHBT.lib hbt_wcs" ".lib /kit/models/cornerRES.lib res_wcs"
            ".lib /kit/models/cornerMOSlv.lib mos_ss" ".lib /kit/models/cornerDIO.lib dio_ss" ".temp 85" ".param vdd=3.135"} {
        check {[lsearch -exact $slow $line] >= 0} $line
    }
}

# the factor at 58 GHz, 1/fmax linear between factors
case project_factor_at_target {
    # 1/58 lies 0.1724 of the way from 1/60 to 1/50
    lassign [project::factor_at {{0 80} {1.0 60} {2.0 50}} 58] where value
    check {$where eq "crossed" && abs($value - 1.17241) < 1e-4} "$where $value"
    lassign [project::factor_at {{2.0 50} {0 80} {1.0 60}} 58] where value
    check {$where eq "crossed" && abs($value - 1.17241) < 1e-4} "$where $value"
    check {[project::factor_at {{0 80} {1.0 58} {2.0 57.5}} 58] eq {crossed 1.0}}
    check {[lindex [project::factor_at {{0 80} {1.0 58} {2.0 57.5}} 58.0001] 1] < 1.0001}
    check {[project::factor_at {{0 80} {1.0 60} {2.0 58}} 58] eq {above 2.0}}
    check {[project::factor_at {{0 57.5} {1.0 50}} 58] eq {below 0}}
}

case project_wiring_classes {
    set path [file join $divider_cases wiring_div2_2.spice]
    set expected {{{Q, Q_N, I, I_N in all} 17.0 22.0} {{Q, Q_N, I, I_N to the complement} 7.0 8.0}
        {tail 7.0 7.5} {{data, hold and degeneration nodes} 5.0 5.6}}
    foreach variant {as_drawn swapped} {
        if {$variant eq "swapped"} {
            set dir [fresh_dir project_wiring]
            set path [write_file [file join $dir swapped.spice] [string map {
                "Q Q_N" "I I_N" "I I_N" "Q Q_N" "Q VEE" "I VEE" "I VEE" "Q VEE" "Q_N VEE" "I_N VEE" "I_N VEE" "Q_N VEE"
                xmaster xslave xslave xmaster} [ngspice::slurp $path]]]
        }
        foreach class [project::wiring_classes $path] want $expected {
            check {[lindex $class 0] eq [lindex $want 0]} "$variant $class"
            check {abs([lindex $class 1] - [lindex $want 1]) < 1e-9 && abs([lindex $class 2] - [lindex $want 2]) < 1e-9} "$variant $class"
        }
    }
    check {[project::span 7.0 7.5 1.3] eq "9.1 to 9.8 fF" && [project::span 7.04 7.04] eq "7.0 fF"}
}

# ngspice on the schematics and the projection
case divider_point_passes_and_fails {
    set dir [fresh_dir divider_point]
    set header [tt_header $dir]
    set cells [divider_cells $dir]
    set setup [divider::setup $cells cml_div2_2]
    ngspice::setup $dir $header
    set low [divider::point $setup $dir $header $cells 20.0]
    check {[dict get $low pass] == 1} $low

    # Q takes I_N on the falling clock, so it leads I by about a quarter of the output period
    set phase [divider::phase_of_point $dir 20.0]
    check {[dict get $phase degrees] > -100 && [dict get $phase degrees] < -80} $phase

    # the same run measured by ngspice: the first rising crossings of I and Q
    # after 40 input periods, Q's taken back by an output period when it comes later
    lassign [divider::point_times 20.0] period start stop step
    set after [expr {40 * $period}]
    set deck [divider::deck $setup $header $cells 20e9 $stop $step second.txt [list \
        "meas tran first_i when output=0 rise=1 td=$after" \
        "meas tran first_q when quadrature=0 rise=1 td=$after"]]
    set times [ngspice::values [divider::run_deck $dir second $deck] {first_i first_q}]
    set offset [expr {[dict get $times first_q] - [dict get $times first_i]}]
    if {$offset > $period} {
        set offset [expr {$offset - 2 * $period}]
    }
    check {abs($offset - [dict get $phase offset]) < 0.1e-12} "$offset $phase"
    set high [divider::point $setup $dir $header $cells 150.0]
    check {[dict get $high pass] == 0} $high
}

# the projected drive 4 divider draws twice the supply current of drive 2
case project_current_doubles {
    set dir [fresh_dir project_current]
    set header [tt_header $dir]
    set extracted [file join $root build extracted]
    set cells [write_file [file join $dir cells.spice] \
        "[project::cells $extracted 1.0]\n[ngspice::slurp [file join $extracted cml_div2_2.spice]]"]
    ngspice::setup $dir $header
    set deck [join [list "* supply of the divider at both drives" ".include $header" ".include $cells" \
        "vcc vcc 0 {vdd}" "xbias vb vcc 0 cml_bias_2" \
        "vclk clk 0 {vdd - 0.92}" "vclk_n clk_n 0 {vdd - 1.22}" \
        "v2 vcc2 0 {vdd}" "x2 clk clk_n i2 i2_n q2 q2_n vb vcc2 0 cml_div2_2" \
        "v4 vcc4 0 {vdd}" "x4 clk clk_n i4 i4_n q4 q4_n vb vcc4 0 cml_div2_4" \
        .control op "print -i(v2)" "print -i(v4)" .endc .end] \n]
    set log [divider::run_deck $dir current $deck]
    check {[regexp -line {^-i\(v2\)\s*=\s*(\S+)} $log -> two] && [regexp -line {^-i\(v4\)\s*=\s*(\S+)} $log -> four]} $log
    check {$two > 3e-3 && abs($four / $two - 2.0) < 0.02} "$two $four"
}

case divider_bench_without_cell {
    set dir [fresh_dir divider_nocell]
    lassign [run_bench div_sweep.tcl $dir [tt_header $dir] [divider_cells $dir]] status output errors
    check {$status != 0}
    check {[string match "div_sweep: no divider cell given*" $errors]} $errors
    lassign [run_bench div_selfosc.tcl $dir [tt_header $dir] [divider_cells $dir]] status output errors
    check {$status != 0}
    check {[string match "div_selfosc: no divider cell given*" $errors]} $errors
    lassign [run_bench div_sweep.tcl $dir [tt_header $dir] [divider_cells $dir] cml_div2_2 cml_div2_4] status output errors
    check {$status != 0}
    check {[string match "div_sweep: one divider cell, not 2*" $errors]} $errors
}

case divider_bench_failed_ngspice_run {
    set dir [fresh_dir divider_noblock]
    set cells [divider_cells $dir {"xbroken n1 n2 nokit_cell"}]
    lassign [run_bench div_sweep.tcl $dir [tt_header $dir] $cells cml_div2_2] status output errors
    check {$status != 0}
    check {![string match *fmax_in_ghz* $output]} $output
    check {[string match "div_sweep: ngspice*" $errors]} $errors
}

case divider_selfosc_failed_ngspice_run {
    set dir [fresh_dir divider_selfosc_noblock]
    set cells [divider_cells $dir {"xbroken n1 n2 nokit_cell"}]
    lassign [run_bench div_selfosc.tcl $dir [tt_header $dir] $cells cml_div2_2] status output errors
    check {$status != 0}
    check {![string match *fosc_ghz* $output]} $output
    check {[string match "div_selfosc: ngspice*" $errors]} $errors
}

# both drives in one run, each figure under its divider's line
case divider_selfosc_each_divider {
    set dir [fresh_dir divider_selfosc_both]
    set extracted [file join $root build extracted]
    set cells [write_file [file join $dir cells.spice] \
        "[project::cells $extracted 1.0]\n[ngspice::slurp [file join $extracted cml_div2_2.spice]]"]
    lassign [run_bench div_selfosc.tcl $dir [tt_header $dir] $cells cml_div2_2 cml_div2_4] status output errors
    check {$status == 0} "$output $errors"
    check {[regexp -all -line {^fosc_ghz = } $output] == 2} $output
    check {[divider::figure_of $output cml_div2_2 fosc_ghz] > 10} $output
    check {[divider::figure_of $output cml_div2_4 fosc_ghz] > 10} $output
    check {[string match "div_selfosc: cml_div2_2 through cml_ef_2, budget load\n*" $output]} $output
}

case project_failed_search_reason {
    set dir [fresh_dir project_failed]
    file copy -force [file join $divider_cases failed_search.csv] [file join $dir div_sweep.csv]
    write_file [file join $dir div_sweep_81.5000.log] [join {
        "doAnalyses: TRAN:  Timestep too small; time = 1.4e-11, timestep = 1.53374e-25: trouble with xdut.xmaster_xq2"
        "run simulation(s) aborted" "Error: incomplete or empty netlist"} \n]
    set output "div_sweep: ngspice exited 1 on div_sweep_81.5000.spice: Error: incomplete or empty netlist\nchild process exited abnormally"
    check {[project::failure $dir $output] eq "div_sweep: ngspice exited 1 on div_sweep_81.5000.spice: Error: incomplete or empty netlist (Timestep too small; time = 1.4e-11); before it the points passed up to 81 GHz and failed from 82 GHz"} [project::failure $dir $output]
    check {[project::failure [file join $divider_cases absent] "div_sweep: no file x"] eq "div_sweep: no file x"}
}

# projection plot
source [file join $root benches plot_projection.tcl]

case plot_reads_projection_report {
    set points [plot::read_report [ngspice::slurp [file join $cases divider projection.txt]]]
    check {[dict get $points tt] eq {0 100 1.0 80 2.0 60 2.5 58 3.0 50}} [dict get $points tt]
    check {[dict get $points slow] eq {1.0 60 2.0 45}} [dict get $points slow]
    set svg [plot::svg $points projection.txt]
    check {[regexp -all {<polyline } $svg] == 2}
    check {[regexp -all {<circle } $svg] == 7}
    check {[string match "*drawn by benches/plot_projection.tcl from projection.txt*" $svg]}
}

case plot_fails_on_garbled_figure {
    check {[catch {plot::read_report [ngspice::slurp [file join $cases divider projection_garbled.txt]]} message]}
    check {[string match "garbled figure*" $message]} $message
}

case plot_fails_without_corner {
    check {[catch {plot::read_report [ngspice::slurp [file join $cases divider projection_no_slow.txt]]} message]}
    check {[string match "no slow row*" $message]} $message
}

case plot_fails_on_missing_report {
    check {[catch {plot::main [file join $cases divider no_such_report.txt] [file join [fresh_dir plot] out.svg]}]}
}

# the target line lies where a hand calculation puts 58 GHz: 30 + 320 * (1 - 58 / 120) = 195.3
case plot_target_by_hand {
    set svg [plot::svg {tt {0 110 1.0 80} slow {1.0 61}} hand]
    check {[regexp {<line x1="70" y1="([0-9.]+)" x2="610" y2="[0-9.]+" stroke="black" stroke-dasharray} $svg -> y]}
    check {abs($y - 195.3) < 0.1} $y
}
