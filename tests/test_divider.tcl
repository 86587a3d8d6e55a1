source [file join $root benches lib divider.tcl]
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

# the netlists of the schematics, cells first
proc divider_cells {dir {leave {}}} {
    set text ""
    foreach cell {cml_bias_2 cml_ef_2 cml_latch_2 cml_div2_2} {
        if {$cell ni $leave} {
            append text [ngspice::slurp [file join $::root build xschem $cell.spice]] \n
        }
    }
    write_file [file join $dir cells.spice] $text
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

# ngspice on the schematics
case divider_point_passes_and_fails {
    set dir [fresh_dir divider_point]
    set header [tt_header $dir]
    set cells [divider_cells $dir]
    ngspice::setup $dir $header
    set low [divider::point $dir $header $cells 20.0]
    check {[dict get $low pass] == 1} $low
    set high [divider::point $dir $header $cells 150.0]
    check {[dict get $high pass] == 0} $high
}

case divider_bench_failed_ngspice_run {
    set dir [fresh_dir divider_noblock]
    set cells [divider_cells $dir cml_div2_2]
    lassign [run_bench div_sweep.tcl $dir [tt_header $dir] $cells] status output errors
    check {$status != 0}
    check {![string match *fmax_in_ghz* $output]} $output
    check {[string match "div_sweep: ngspice*" $errors]} $errors
}

case divider_selfosc_failed_ngspice_run {
    set dir [fresh_dir divider_selfosc_noblock]
    set cells [divider_cells $dir cml_div2_2]
    lassign [run_bench div_selfosc.tcl $dir [tt_header $dir] $cells] status output errors
    check {$status != 0}
    check {![string match *fosc_ghz* $output]} $output
}
