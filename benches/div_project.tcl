source [file join [file dirname [file normalize [info script]]] lib divider.tcl]
source [file join $divider::root char wiring.tcl]
source [file join $divider::root char config.tcl]
source [file join $divider::here pool.tcl]

namespace eval project {
    variable root $divider::root
    variable factors {0 1.0 1.3 1.6 2.0}
    variable corners {tt slow}
    variable jobs 3
    variable target_ghz 58
    variable runs [file join build div_project]

    # further factors at tt, searched when the last one still holds the target
    variable further {2.5 3.0 3.5}

    # net classes of the wiring table in the architecture, as {label part
    # nets}, part total or pair (to the complement) and nets {net complement ...}
    variable classes {
        {"Q, Q_N, I, I_N in all" total {Q Q_N Q_N Q I I_N I_N I}}
        {"Q, Q_N, I, I_N to the complement" pair {Q Q_N Q_N Q I I_N I_N I}}
        {"tail" total {xmaster_tail {} xslave_tail {}}}
        {"data, hold and degeneration nodes" total {xmaster_data {} xmaster_hold {} xmaster_emitter {}
            xslave_data {} xslave_hold {} xslave_emitter {}}}
    }
}

# drive 4 from an extracted drive 2 subcircuit: every npn13G2 and rppd
# repeated by a second instance on the same nodes (suffix B), every
# capacitor times factor, the subcircuit renamed
proc project::drive4 {text from to factor} {
    set names {}
    set lines {}
    set inside 0
    set seen 0
    foreach line [ngspice::join_lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set key [string tolower [lindex $words 0]]
        switch -glob -- $key {
            "" - "\\**" { continue }
            .subckt {
                if {$inside || [string tolower [lindex $words 1]] ne $from} {
                    error "unexpected subcircuit in the netlist of $from: $line"
                }
                set inside 1
                incr seen
                lappend lines [join [lreplace $words 1 1 $to]]
            }
            .ends {
                if {!$inside} {
                    error ".ends outside a subcircuit: $line"
                }
                set inside 0
                lappend lines ".ends $to"
            }
            x* {
                set plain [lmap word $words {expr {[string first = $word] < 0 ? $word : [continue]}}]
                set model [string tolower [lindex $plain end]]
                set nodes [expr {[llength $plain] - 2}]
                if {$model eq "npn13g2" && $nodes == 4} {
                    if {![regexp -nocase {(^|\s)nx=1(\s|$)} $line]} {
                        error "npn13G2 with Nx other than 1: $line"
                    }
                } elseif {$model ne "rppd" || $nodes != 3} {
                    error "unparsed device line: $line"
                }
                lappend names [lindex $words 0]
                lappend lines [join $words] [join [lreplace $words 0 0 "[lindex $words 0]B"]]
            }
            c* {
                if {[llength $words] != 4 || ![string is double -strict [lindex $words 3]] || [lindex $words 3] < 0} {
                    error "garbled capacitor line: $line"
                }
                lappend lines [join [lreplace $words 3 3 [format %.6g [expr {[lindex $words 3] * $factor}]]]]
            }
            r* {
                lappend lines [join $words]
            }
            default {
                error "unparsed line: $line"
            }
        }
        if {!$inside && ![string match .* $key]} {
            error "line outside a subcircuit: $line"
        }
    }
    if {$seen != 1 || $inside} {
        error "the netlist holds $seen complete subcircuits $from, not one"
    }
    set lower [lmap name $names {string tolower $name}]
    foreach name $names {
        if {[string tolower ${name}B] in $lower} {
            error "a repeated instance would take the name of ${name}B"
        }
    }
    return [join [list "* $to projected from the extracted $from, wiring x $factor" {*}$lines] \n]
}

# the projected cells for one factor: cml_bias_2 and cml_ef_2 as extracted,
# cml_ef_4 with its wiring as extracted, cml_div2_4 with its wiring times factor
proc project::cells {extracted factor} {
    set text {}
    foreach cell {cml_bias_2 cml_ef_2 cml_ef_4 cml_div2_4} {
        set source [string map {_4 _2} $cell]
        set netlist [ngspice::slurp [file join $extracted $source.spice]]
        lappend text [switch -- $cell {
            cml_ef_4 { drive4 $netlist $source $cell 1.0 }
            cml_div2_4 { drive4 $netlist $source $cell $factor }
            default { string trim $netlist }
        }]
    }
    return "[join $text \n\n]\n"
}

# a corner header in the form that signoff writes into a bench's run folder,
# from a corner of the locked limits (signoff/cml.limits.toml, [[corner]])
proc project::header {corner models} {
    return [join [list "* [dict get $corner name]" {*}[config::header $corner $models]] \n]
}

# every div_sweep search as a child process, set up as signoff sets up a
# command bench, at most jobs at once; runs is a dict of key -> run folder,
# and the result a dict of key -> {fmax seconds} or {failed seconds}
proc project::sweep_all {runs} {
    variable jobs
    variable root
    set tasks [dict create]
    dict for {key dir} $runs {
        dict set tasks $key [dict create \
            command [list [info nameofexecutable] [file join $root benches div_sweep.tcl] cml_div2_4] \
            env [list SIGNOFF_DIR $dir SIGNOFF_HEADER [file join $dir header.spice] \
                SIGNOFF_NETLIST [file join $dir cells.spice]]]
    }
    set finished [pool::run $jobs $tasks]

    set results [dict create]
    dict for {key dir} $runs {
        set output [dict get $finished $key output]
        set failed [dict get $finished $key failed]
        if {$failed ne ""} {
            append output "\n$failed"
        }
        set channel [open [file join $dir command.log] w]
        puts -nonewline $channel $output
        close $channel
        set result [dict create seconds [dict get $finished $key seconds]]
        if {$failed ne ""} {
            dict set result failed [failure $dir $output]
        } else {
            dict set result fmax [dict get [ngspice::values $output fmax_in_ghz] fmax_in_ghz]
        }
        dict set results $key $result
    }
    return $results
}

# what stopped a search: the bench's error, the simulator's own reason
# from the log of the deck it names, and the points judged before it
proc project::failure {dir output} {
    set reason [lsearch -inline -regexp [split $output \n] {^div_sweep: }]
    if {$reason eq ""} {
        set reason [string trim $output]
    }
    if {[regexp {on (div_sweep_[0-9.]+)\.spice} $reason -> deck]
            && ![catch {ngspice::slurp [file join $dir $deck.log]} log]
            && [regexp -line {Timestep too small; time = [^,\s]+} $log cause]} {
        append reason " ($cause)"
    }
    set passes {}
    set fails {}
    if {![catch {ngspice::slurp [file join $dir div_sweep.csv]} points]} {
        foreach line [lrange [split [string trim $points] \n] 1 end] {
            lassign [split $line ,] ghz verdict
            lappend [expr {$verdict ? "passes" : "fails"}] $ghz
        }
    }
    set fail [expr {[llength $fails] ? [tcl::mathfunc::min {*}$fails] : ""}]
    set below [lmap ghz $passes {expr {$fail eq "" || $ghz < $fail ? $ghz : [continue]}}]
    set pass [expr {[llength $below] ? [tcl::mathfunc::max {*}$below] : ""}]
    if {$pass ne "" && $fail ne ""} {
        append reason [format "; before it the points passed up to %.4g GHz and failed from %.4g GHz" $pass $fail]
    }
    return $reason
}

# where fmax_in falls to the target over the factors: {crossed k}, linear in
# 1/fmax_in between the two factors around it, {above last} when every
# factor holds it, {below first} when none does; figures holds {factor fmax}
proc project::factor_at {figures target} {
    set figures [lsort -real -index 0 $figures]
    lassign [lindex $figures 0] first first_fmax
    if {$first_fmax < $target} {
        return [list below $first]
    }
    foreach previous [lrange $figures 0 end-1] next [lrange $figures 1 end] {
        lassign $previous low low_fmax
        lassign $next high high_fmax
        if {$high_fmax < $target} {
            set share [expr {(1.0 / $target - 1.0 / $low_fmax) / (1.0 / $high_fmax - 1.0 / $low_fmax)}]
            return [list crossed [expr {$low + ($high - $low) * $share}]]
        }
    }
    return [list above [lindex $figures end 0]]
}

# wiring of each net class of the extracted drive 2 divider, {label least greatest} in fF
proc project::wiring_classes {netlist} {
    variable classes
    set capacitors [wiring::capacitors [ngspice::slurp $netlist]]
    set found {}
    foreach class $classes {
        lassign $class label part nets
        set values {}
        foreach {net complement} $nets {
            lappend values [expr {[dict get [wiring::of_net $capacitors $net $complement] $part] * 1e15}]
        }
        lappend found [list $label [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
    }
    return $found
}

proc project::span {low high {scale 1.0}} {
    set low [format %.1f [expr {$low * $scale}]]
    set high [format %.1f [expr {$high * $scale}]]
    return [expr {$low eq $high ? "$low fF" : "$low to $high fF"}]
}

# run folder of one corner and factor with its header and projected cells
proc project::folder {extracted corner factor} {
    variable runs
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set dir [file normalize [file join $runs [dict get $corner name]_k$factor]]
    file mkdir $dir
    set channel [open [file join $dir header.spice] w]
    puts $channel [header $corner $models]
    close $channel
    set channel [open [file join $dir cells.spice] w]
    puts -nonewline $channel [cells $extracted $factor]
    close $channel
    return $dir
}

proc project::main {report} {
    variable root
    variable factors
    variable corners
    variable jobs
    variable target_ghz
    variable runs
    variable further
    set target [file normalize $report]
    cd $root
    set started [clock milliseconds]
    set revision [config::revision $root]
    set extracted [file join build extracted]
    set path [file join signoff cml.limits.toml]
    set limits [config::corners [ngspice::slurp $path] $path]
    foreach corner $corners {
        if {![dict exists $limits $corner]} {
            error "no corner $corner in signoff/cml.limits.toml"
        }
    }

    # one run folder for each corner and factor
    file delete -force $runs
    set folders [dict create]
    foreach factor $factors {
        foreach corner $corners {
            dict set folders [list $corner $factor] [folder $extracted [dict get $limits $corner] $factor]
        }
    }
    set results [sweep_all $folders]
    set minutes [expr {([clock milliseconds] - $started) / 60000.0}]

    # fmax_in by corner and factor
    set lines [list "generated by benches/div_project.tcl $report at revision $revision" "" \
        "cml_div2_4 projected from the extracted drive 2 netlists (signoff extract of cml_bias_2, cml_ef_2 and cml_div2_2): every npn13G2, load and degeneration of cml_div2_2 and cml_ef_2 repeated on the same nodes, the divider's wiring capacitors times k, the follower's as extracted. The deck is div_sweep's (tclsh benches/div_sweep.tcl cml_div2_4): cml_bias_2 on VB, cml_ef_4 in front of the clock, one extracted cml_ef_2 on each of I and Q. fmax_in in GHz, last search step [expr {$divider::coarse_ghz / 2**$divider::halvings}] GHz; corners from signoff/cml.limits.toml." "" \
        "| Corner | [join [lmap factor $factors {set _ "k = $factor"}] { | }] |" \
        "|---|[string repeat ---| [llength $factors]]"]
    foreach corner $corners {
        set row {}
        foreach factor $factors {
            set result [dict get $results [list $corner $factor]]
            lappend row [expr {[dict exists $result fmax] ? [format %.4g [dict get $result fmax]] : "failed"}]
        }
        lappend lines "| $corner | [join $row { | }] |"
    }
    set slowest [tcl::mathfunc::max {*}[lmap key [dict keys $results] {dict get $results $key seconds}]]
    lappend lines "" "[dict size $results] searches, $jobs at a time, in [format %.1f $minutes] minutes; the longest took [format %.0f $slowest] s."
    set failed [dict filter $results script {key result} {dict exists $result failed}]
    dict for {key result} $failed {
        lassign $key corner factor
        lappend lines "" "The search at $corner, k = $factor, stopped: [dict get $result failed]. Its run folder is [file join $runs ${corner}_k$factor]."
    }

    # the factor at the target, with further searches at tt while the last
    # factor holds it
    set figures {}
    foreach factor $factors {
        set result [dict get $results [list tt $factor]]
        if {[dict exists $result fmax]} {
            lappend figures [list $factor [dict get $result fmax]]
        }
    }
    if {[llength $figures] < [llength $factors]} {
        set where failed
        set limit ""
    } else {
        lassign [factor_at $figures $target_ghz] where limit
    }
    if {$where eq "above"} {
        set started [clock milliseconds]
        set folders [dict create]
        foreach factor $further {
            dict set folders [list tt $factor] [folder $extracted [dict get $limits tt] $factor]
        }
        set more [sweep_all $folders]
        set minutes [expr {([clock milliseconds] - $started) / 60000.0}]
        set row {}
        set stopped 0
        dict for {key result} $more {
            lassign $key corner factor
            if {[dict exists $result failed]} {
                lappend row "k = $factor failed: [dict get $result failed]"
                dict set failed $key $result
                incr stopped
            } else {
                lappend row "[format %.4g [dict get $result fmax]] GHz at k = $factor"
                lappend figures [list $factor [dict get $result fmax]]
            }
        }
        lappend lines "" "At tt the last factor still holds $target_ghz GHz, so [dict size $more] further searches ran at tt in [format %.1f $minutes] minutes: [join $row {, }]."
        if {$stopped > 0} {
            set where failed
        } else {
            lassign [factor_at $figures $target_ghz] where limit
        }
    }

    lappend lines "" [switch -- $where {
        crossed { format "At tt fmax_in falls to %s GHz at k = %.2f, linear in 1/fmax_in between the factors on either side." $target_ghz $limit }
        above { format "At tt fmax_in stays at or above %s GHz up to k = %s, so the limit below is that factor, not the break-even point." $target_ghz $limit }
        below { format "At tt fmax_in is below %s GHz even at k = %s, so no wiring holds it and the table has no limit." $target_ghz $limit }
        failed { format "A search at tt failed, so the factor at %s GHz is not known and the table has no limit." $target_ghz }
    }]

    # slow for comparison
    set slow {}
    foreach factor $factors {
        set result [dict get $results [list slow $factor]]
        if {[dict exists $result fmax]} {
            lappend slow [list $factor [dict get $result fmax]]
        }
    }
    lassign [factor_at $slow $target_ghz] slow_where slow_limit
    if {$slow_where eq "crossed"} {
        lappend lines "" [format "At slow fmax_in falls to %s GHz at k = %.2f, the same way." $target_ghz $slow_limit]
    }

    set bounded [expr {$where in {crossed above}}]
    lappend lines "" "Wiring per net of cml_div2_2 from char/wiring.tcl on build/extracted/cml_div2_2.spice[expr {$bounded ? [format {; the drive 4 limit is k = %.2f times it} $limit] : ""}]." "" \
        "| Net of each drive 4 latch | Drive 2 extracted | Drive 4 target | Drive 4 limit |" \
        "|---|---|---|---|"
    foreach class [wiring_classes [file join $extracted cml_div2_2.spice]] {
        lassign $class label low high
        set bound [expr {$bounded ? [span $low $high $limit] : "none"}]
        lappend lines "| $label | [span $low $high] | [span $low $high] | $bound |"
    }

    set channel [open $target w]
    puts $channel [join $lines \n]
    close $channel
    puts [join $lines \n]
    if {[dict size $failed] > 0} {
        error "searches that failed: [dict size $failed]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh benches/div_project.tcl REPORT"
        exit 2
    }
    if {[catch {project::main [lindex $argv 0]} message]} {
        puts stderr "div_project: $message"
        exit 1
    }
}
