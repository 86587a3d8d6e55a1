source [file join [file dirname [file normalize [info script]]] lib divider.tcl]

namespace eval compare {
    variable script [file normalize [info script]]
    variable fine_ghz 0.25
    variable jobs 3
    variable beyond_ghz 2.0
    variable second_cycles 10
    variable cell cml_div2_2
}

# one sweep point in a child process
proc compare::point_main {dir header netlist ghz} {
    set result [divider::point [divider::setup $netlist $compare::cell] $dir $header $netlist $ghz]
    puts [list $ghz [dict get $result pass] [dict get $result reason]]
}

proc compare::figure {log name} {
    set found [regexp -all -inline -line "^$name = (\\S+)\$" $log]
    if {[llength $found] != 2 || ![string is double -strict [lindex $found 1]]} {
        error "no single $name in the bench's log"
    }
    return [lindex $found 1]
}

# a signoff sim run of one bench; the row may miss, so its log decides
proc compare::signoff_sim {bench corner flags} {
    set started [clock milliseconds]
    catch {exec signoff sim signoff/cml.toml $bench --corner $corner {*}$flags 2>@1} output
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set run [file join build signoff cml.sim.$bench spec $bench $corner]
    if {![file exists [file join $run command.log]]} {
        error "signoff sim $bench left no command.log: $output"
    }
    return [list $run $seconds]
}

# fine linear sweep from the search's start, a batch of jobs at a time,
# up to the first failure and a little past it
proc compare::fine {dir header netlist} {
    variable script
    variable fine_ghz
    variable jobs
    variable beyond_ghz
    set points {}
    set first_fail ""
    set index 0
    while {$first_fail eq "" || [lindex $points end-1] < $first_fail + $beyond_ghz} {
        set pipes {}
        for {set job 0} {$job < $jobs} {incr job; incr index} {
            set ghz [expr {$divider::start_ghz + $index * $fine_ghz}]
            lappend pipes [open |[list [info nameofexecutable] $script point $dir $header $netlist $ghz] r]
        }
        foreach pipe $pipes {
            set text [read $pipe]
            if {[catch {close $pipe} message]} {
                error "fine sweep point failed: $message"
            }
            lassign [string trim $text] ghz pass reason
            if {![string is double -strict $ghz] || $pass ni {0 1}} {
                error "garbled point result: $text"
            }
            lappend points $ghz $pass
            if {!$pass && $first_fail eq ""} {
                set first_fail $ghz
            }
        }
        if {$index > 1000} {
            error "no failing point up to [lindex $points end-1] GHz"
        }
    }
    set fmax 0
    foreach {ghz pass} $points {
        if {!$pass} {
            break
        }
        set fmax $ghz
    }
    return [dict create fmax $fmax first_fail $first_fail points $points]
}

# self-oscillation measured a second way: ngspice's own crossings of Q
proc compare::second_oscillation {dir header netlist} {
    variable second_cycles
    set settle [expr {$divider::free_settle_ps * 1e-12}]
    set stop [expr {$settle + $divider::free_window_ps * 1e-12}]
    set measures [list "let outq = v(q) - v(q_n)" \
        "meas tran first_q when outq=0 rise=2 td=$settle" \
        "meas tran last_q when outq=0 rise=[expr {2 + $second_cycles}] td=$settle" \
        "let fosc_q = $second_cycles / (last_q - first_q)" "print fosc_q"]
    set text [divider::deck [divider::setup $netlist $compare::cell] $header $netlist 0 $stop 0.05e-12 div_second.txt $measures]
    set log [divider::run_deck $dir div_second $text]
    return [dict get [ngspice::values $log fosc_q] fosc_q]
}

proc compare::main {corner report args} {
    variable fine_ghz
    set flags [lsearch -all -inline -exact $args --schematic]
    set kind [expr {[llength $flags] ? "schematic" : "extracted"}]
    set dir [file normalize [file join build div_compare $corner]]
    file delete -force $dir
    file mkdir $dir

    # search and self-oscillation as signoff runs them
    lassign [signoff_sim div_sweep_2 $corner $flags] run search_seconds
    set log [ngspice::slurp [file join $run command.log]]
    set search_fmax [figure $log fmax_in_ghz]
    set step [lindex [ngspice::slurp [file join $run div_sweep.step]] 1]
    set search_points [expr {[llength [split [string trim [ngspice::slurp [file join $run div_sweep.csv]]] \n]] - 1}]
    foreach name {header.spice cells.spice div_sweep.csv} {
        file copy [file join $run $name] [file join $dir $name]
    }
    set header [file join $dir header.spice]
    set netlist [file join $dir cells.spice]

    lassign [signoff_sim div_selfosc $corner $flags] run selfosc_seconds
    set fosc [divider::figure_of [ngspice::slurp [file join $run command.log]] $compare::cell fosc_ghz]

    # second measurements
    ngspice::setup $dir $header
    set started [clock milliseconds]
    set fine [fine $dir $header $netlist]
    set fine_seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set fosc_q [expr {[second_oscillation $dir $header $netlist] / 1e9}]

    set difference [expr {abs($search_fmax - [dict get $fine fmax])}]
    set within [expr {$difference <= $step ? "yes" : "no"}]
    set above {}
    foreach {ghz pass} [dict get $fine points] {
        if {$ghz > [dict get $fine first_fail] && $pass} {
            lappend above $ghz
        }
    }

    set lines [list [string trim "generated by benches/div_compare.tcl $corner $report $args"] "" \
        "Divider $compare::cell at $corner, $kind netlists." "" \
        "| Measurement | Result | Points | Run time (s) |" \
        "|---|---|---|---|" \
        "| div_sweep_2 search, final step $step GHz | fmax_in [format %.4g $search_fmax] GHz | $search_points | [format %.0f $search_seconds] |" \
        "| linear sweep from 5 GHz, step $fine_ghz GHz, 3 jobs | fmax_in [format %.4g [dict get $fine fmax]] GHz, first failure [format %.4g [dict get $fine first_fail]] GHz | [expr {[llength [dict get $fine points]] / 2}] | [format %.0f $fine_seconds] |" \
        "| div_selfosc, rising edges of I | fosc [format %.4g $fosc] GHz | 1 | [format %.0f $selfosc_seconds] |" \
        "| ngspice meas over $compare::second_cycles periods of Q, 0.05 ps step | fosc [format %.4g $fosc_q] GHz | 1 | |" \
        "" \
        "The search and the linear sweep differ by [format %.4g $difference] GHz, within one search step ($step GHz): $within." \
        "Passing points above the linear sweep's first failure: [expr {[llength $above] ? [join $above {, }] : {none}}]." \
        "The two self-oscillation figures differ by [format %.3f [expr {100.0 * abs($fosc - $fosc_q) / $fosc_q}]]%."]
    set channel [open $report w]
    puts $channel [join $lines \n]
    close $channel
    puts [join $lines \n]
    if {$within ne "yes"} {
        exit 1
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "point"} {
        compare::point_main {*}[lrange $argv 1 end]
    } elseif {[llength $argv] < 2} {
        puts stderr "usage: tclsh benches/div_compare.tcl CORNER REPORT ?--schematic?"
        exit 2
    } elseif {[catch {compare::main {*}$argv} message]} {
        puts stderr "div_compare: $message"
        exit 1
    }
}
