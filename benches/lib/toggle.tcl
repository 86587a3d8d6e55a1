namespace eval toggle {
    variable here [file dirname [file normalize [info script]]]

    # data crossing in the middle of the clock's low half, as a phase of the
    # data sine in degrees
    variable data_phase_deg 45
}
source [file join $toggle::here divider.tcl]
source [file join $toggle::here load_budget.tcl]

# cell, kind, drive and the resistance of each source of one run
proc toggle::setup {netlist cell} {
    if {[regexp {^cml_ef_([0-9]+)$} $cell -> drive]} {
        set kind follower
    } elseif {[regexp {^cml_latch_([0-9]+)$} $cell -> drive]} {
        set kind latch
    } else {
        error "unknown cell $cell: not a cml_ef or cml_latch cell"
    }
    set subcircuits [ngspice::subcircuits [ngspice::slurp $netlist]]
    set needed [list $cell cml_bias_2]
    if {$kind eq "latch"} {
        lappend needed cml_ef_$drive
    }
    foreach name $needed {
        if {![dict exists $subcircuits $name]} {
            error "no subcircuit $name in $netlist"
        }
    }

    # a drive N cell carries N/2 times the drive 2 tail on 2/N of its load
    set template [divider::template]
    set tail_a [expr {[dict get $template tail nominal_ma] * 1e-3 * $drive / 2.0}]
    set load_ohm [expr {[dict get $template swing nominal] / $tail_a}]

    set result [dict create cell $cell kind $kind drive $drive load_ohm $load_ohm \
        swing_pp_v [dict get $template swing nominal] swing_min_v [dict get $template swing min] \
        subcircuits $subcircuits]
    if {$kind eq "follower"} {
        dict set result budget [budget_subcircuit [file join $divider::root benches swing.sp]]
    } else {
        dict set result follower cml_ef_$drive
        dict set result degeneration [divider::degeneration $subcircuits $cell]
    }
    return $result
}

# the load_budget subcircuit of the swing deck, which must be the template's
proc toggle::budget_subcircuit {path} {
    set text [ngspice::slurp $path]
    set differences [load_budget::differences $text [divider::template]]
    if {[llength $differences] > 0} {
        error "the load budget of $path departs from the template: [join $differences {, }]"
    }
    set lines {}
    set inside 0
    foreach line [ngspice::join_lines $text] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq "load_budget"} {
            set inside 1
        }
        if {$inside} {
            lappend lines $line
        }
        if {$inside && [lindex $words 0] eq ".ends"} {
            return [join $lines \n]
        }
    }
    error "no load_budget subcircuit in $path"
}

# frequency in Hz, times in s
proc toggle::deck {setup header netlist frequency stop step trace {measures {}}} {
    variable data_phase_deg
    set subcircuits [dict get $setup subcircuits]
    set cell [dict get $setup cell]
    set mid "{vdd - $divider::mid_below_vdd}"
    set load_ohm [format %.6g [dict get $setup load_ohm]]
    set amplitude [format %.6g [expr {[dict get $setup swing_pp_v] / 2.0}]]
    set hertz [format %.10g $frequency]
    set lines [list "* $cell at $hertz Hz" \
        ".include $header" ".include $netlist" \
        "vcc vcc 0 {vdd}" \
        [divider::instance $subcircuits xbias cml_bias_2 {vb vb vcc vcc vee 0}] \
        "vload_clk load_clk 0 {vdd - 0.92}"]

    if {[dict get $setup kind] eq "follower"} {
        lappend lines \
            "vsource_p source_p 0 sin($mid $amplitude $hertz)" \
            "vsource_n source_n 0 sin($mid -$amplitude $hertz)" \
            "rsource_p source_p a $load_ohm" \
            "rsource_n source_n a_n $load_ohm" \
            [divider::instance $subcircuits xdut $cell {a a a_n a_n y p y_n n vb vb vcc vcc vee 0}] \
            [dict get $setup budget] \
            "xload p n load_clk vb vcc 0 load_budget level=1"
    } else {
        # clock as the divider sweep takes it, data through the drive's load
        set clock [expr {$divider::drive_pp_v / 2.0}]
        set half [format %.10g [expr {$frequency / 2.0}]]
        lappend lines \
            "vsource_p source_p 0 sin($mid $clock $hertz)" \
            "vsource_n source_n 0 sin($mid -$clock $hertz)" \
            "rsource_p source_p a $divider::drive_ohm" \
            "rsource_n source_n a_n $divider::drive_ohm" \
            [divider::instance $subcircuits xfollower [dict get $setup follower] {a a a_n a_n y clk y_n clk_n vb vb vcc vcc vee 0}] \
            "vdata_p data_p 0 sin($mid $amplitude $half 0 0 $data_phase_deg)" \
            "vdata_n data_n 0 sin($mid -$amplitude $half 0 0 $data_phase_deg)" \
            "rdata_p data_p d $load_ohm" \
            "rdata_n data_n d_n $load_ohm" \
            [divider::instance $subcircuits xdut $cell {d d d_n d_n clk clk clk_n clk_n q p q_n n vb vb vcc vcc vee 0}] \
            {*}[divider::budget_lines $setup p n q]
    }

    lappend lines \
        ".tran [format %.10g $step] [format %.10g $stop] 0 [format %.10g $step]" \
        .control "set wr_singlescale" "set wr_vecnames" run \
        "let input = v(source_p) - v(source_n)" \
        "let output = v(p) - v(n)" \
        "let wire_p = v(p)" \
        "let wire_n = v(n)" \
        "wrdata $trace input output wire_p wire_n" \
        {*}$measures .endc .end
    return [join $lines \n]
}

# least of the per-period highs less the greatest of the per-period lows,
# over count periods from start; times in s
proc toggle::swing {times values start period count} {
    set highs [lrepeat $count -Inf]
    set lows [lrepeat $count Inf]
    set stop [expr {$start + $count * $period}]
    foreach time $times value $values {
        if {$time < $start || $time >= $stop} {
            continue
        }
        set index [expr {min(int(floor(($time - $start) / $period)), $count - 1)}]
        lset highs $index [expr {max([lindex $highs $index], $value)}]
        lset lows $index [expr {min([lindex $lows $index], $value)}]
    }
    foreach high $highs low $lows index [lsearch -all $highs *] {
        if {$high < $low} {
            error "period $index of $count holds no sample"
        }
    }
    return [expr {[tcl::mathfunc::min {*}$highs] - [tcl::mathfunc::max {*}$lows]}]
}

# swing of each output wire and the verdict of one point from its trace;
# period and start in s
proc toggle::judge_trace {setup trace period start} {
    set times [divider::column $trace time]
    set judged $divider::judged_periods
    set output_period [expr {[dict get $setup kind] eq "latch" ? 2 * $period : $period}]
    set count [expr {int(round($judged * $period / $output_period))}]
    set swings [dict create]
    foreach wire {p n} {
        dict set swings $wire [swing $times [divider::column $trace wire_$wire] $start $output_period $count]
    }
    set least [tcl::mathfunc::min {*}[dict values $swings]]
    set result [dict create pass 1 swing $least swings $swings reason "swing reached"]

    # every crossing of Q against Q_N one clock period after the one before
    if {[dict get $setup kind] eq "latch"} {
        set values [divider::column $trace output]
        set inputs [divider::crossings $times [divider::column $trace input]]
        set outputs [lsort -real [concat [divider::crossings $times $values rise] [divider::crossings $times $values fall]]]
        set verdict [divider::judge $inputs $outputs $period $start 1]
        if {![dict get $verdict pass]} {
            dict set result pass 0
            dict set result reason [dict get $verdict reason]
            return $result
        }
        dict set result reason "[dict get $verdict reason], swing reached"
    }

    set wire [expr {[dict get $swings p] <= [dict get $swings n] ? "positive" : "negative"}]
    if {$least < [dict get $setup swing_min_v]} {
        dict set result pass 0
        dict set result reason "swing [format %.4f $least] V on the $wire output under [dict get $setup swing_min_v] V"
    }
    return $result
}

proc toggle::point_name {ghz} {
    return [format "toggle_%.4f" $ghz]
}

# one point; frequency in GHz
proc toggle::point {setup dir header netlist ghz} {
    lassign [divider::point_times $ghz] period start stop step
    set name [point_name $ghz]
    set path [file join $dir $name.txt]
    file delete $path
    divider::run_deck $dir $name [deck $setup $header $netlist [expr {$ghz * 1e9}] $stop $step [file tail $path]]
    return [judge_trace $setup [divider::read_trace $path $stop $step] $period $start]
}
