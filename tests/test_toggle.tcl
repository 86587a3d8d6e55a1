source [file join $root benches lib toggle.tcl]
source [file join $root char config.tcl]
set toggle_cases [file join $cases toggle]

# a point's trace at ghz in the bench's own timing: sines on both wires
# around the L0 mid level, their peaks on samples; the positive wire's swing
# changes to last_p in the last judged period where that is given
proc toggle_follower_trace {path ghz swing_p swing_n {last_p ""}} {
    lassign [divider::point_times $ghz] period start stop step
    set last_from [expr {$start + ($divider::judged_periods - 1) * $period}]
    set lines [list " time input output wire_p wire_n"]
    set count [expr {round($stop / $step)}]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index * $step}]
        set sine [expr {sin(6.283185307179586 * $index / 100.0)}]
        set p [expr {$last_p ne "" && $time >= $last_from ? $last_p : $swing_p}]
        set wire_p [expr {3.15 + $p / 2.0 * $sine}]
        set wire_n [expr {3.15 - $swing_n / 2.0 * $sine}]
        lappend lines [format "%.10e %.10e %.10e %.10e %.10e" $time [expr {0.3 * $sine}] \
            [expr {$wire_p - $wire_n}] $wire_p $wire_n]
    }
    write_file $path [join $lines \n]
}

# the latch's trace at ghz: Q against Q_N crossing 0.337 clock periods after
# each rising clock crossing, with edit a command prefix that takes the time
# in clock periods and the output's sign there and returns the sign to write;
# a rate other than 1 lets the output run free of the clock
proc toggle_latch_trace {path ghz {edit toggle_sign_kept} {rate 1.0}} {
    lassign [divider::point_times $ghz] period start stop step
    set lines [list " time input output wire_p wire_n"]
    set count [expr {round($stop / $step)}]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index * $step}]
        set cycles [expr {$index / 100.0}]
        set wave [expr {sin(3.141592653589793 * ($cycles * $rate - 0.337))}]
        set sign [{*}$edit $cycles [expr {$wave < 0 ? -1 : 1}]]
        set output [expr {$sign * abs($wave) * 0.3}]
        lappend lines [format "%.10e %.10e %.10e %.10e %.10e" $time \
            [expr {0.25 * sin(6.283185307179586 * $cycles)}] $output \
            [expr {3.15 + $output / 2.0}] [expr {3.15 - $output / 2.0}]]
    }
    write_file $path [join $lines \n]
}

proc toggle_sign_kept {cycles sign} {
    return $sign
}

# no crossing at 40.337 clock periods: the sign is turned over after it
proc toggle_sign_missing {cycles sign} {
    return [expr {$cycles > 40.337 ? -$sign : $sign}]
}

# two more crossings in the clock period after 40.337
proc toggle_sign_extra {cycles sign} {
    return [expr {$cycles > 40.7 && $cycles < 40.9 ? -$sign : $sign}]
}

proc toggle_judge {kind path ghz} {
    lassign [divider::point_times $ghz] period start stop step
    set setup [dict create kind $kind swing_min_v 0.25]
    return [toggle::judge_trace $setup [divider::read_trace $path $stop $step] $period $start]
}

# stand-in cells and the extracted ones, in one netlist
proc toggle_netlist {dir cells} {
    set text ""
    foreach cell $cells {
        append text [ngspice::slurp [file join $::root build extracted $cell.spice]] \n
    }
    write_file [file join $dir cells.spice] $text
}

# the tt corner of the locked limits
proc toggle_tt_header {dir} {
    set path [file join $::root signoff cml.limits.toml]
    set corner [dict get [config::corners [ngspice::slurp $path] $path] tt]
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    write_file [file join $dir header.spice] [join [list "* tt" {*}[config::header $corner $models]] \n]
}

proc toggle_count {text pattern} {
    llength [lsearch -all -regexp [split $text \n] $pattern]
}

# swing reading
case toggle_swing_just_past_limit {
    set dir [fresh_dir toggle_swing_limit]
    set path [file join $dir toggle_60.0000.txt]
    toggle_follower_trace $path 60.0 0.2501 0.2600
    set result [toggle_judge follower $path 60.0]
    check {[dict get $result pass] == 1} $result
    check {abs([dict get $result swing] - 0.2501) < 1e-9} $result
    toggle_follower_trace $path 60.0 0.2499 0.2600
    set result [toggle_judge follower $path 60.0]
    check {[dict get $result pass] == 0} $result
    check {abs([dict get $result swing] - 0.2499) < 1e-9} $result
    check {[dict get $result reason] eq "swing 0.2499 V on the positive output under 0.25 V"} $result
}

case toggle_swing_least_wire_either_order {
    set dir [fresh_dir toggle_swing_order]
    set path [file join $dir toggle_60.0000.txt]
    toggle_follower_trace $path 60.0 0.26 0.24
    set result [toggle_judge follower $path 60.0]
    check {abs([dict get $result swing] - 0.24) < 1e-9 && [dict get $result pass] == 0} $result
    check {[string match "*on the negative output*" [dict get $result reason]]} $result
    toggle_follower_trace $path 60.0 0.24 0.26
    set result [toggle_judge follower $path 60.0]
    check {abs([dict get $result swing] - 0.24) < 1e-9 && [dict get $result pass] == 0} $result
    check {[string match "*on the positive output*" [dict get $result reason]]} $result
    check {abs([dict get $result swings n] - 0.26) < 1e-9} $result
}

case toggle_swing_last_period_short {
    set dir [fresh_dir toggle_swing_last]
    set path [file join $dir toggle_60.0000.txt]
    toggle_follower_trace $path 60.0 0.30 0.30 0.24
    set result [toggle_judge follower $path 60.0]
    check {[dict get $result pass] == 0} $result
    check {abs([dict get $result swing] - 0.24) < 1e-9} $result
}

# the least high less the greatest low, where the window's own peak to peak
# is 0.4 V: the least high first and the greatest low last, then the reverse
case toggle_swing_by_hand {
    set times {0 1 2 3 4 5 6 7}
    check {abs([toggle::swing $times {0.2 -0.1 0.3 -0.1 0.3 -0.1 0.3 0.0} 0 2 4] - 0.2) < 1e-12}
    check {abs([toggle::swing $times {0.3 0.0 0.3 -0.1 0.3 -0.1 0.2 -0.1} 0 2 4] - 0.2) < 1e-12}
    check {abs([toggle::swing $times {0.3 0.0 0.3 0.0 0.3 0.0 0.3 0.0} 0 2 4] - 0.3) < 1e-12}
}

case toggle_swing_period_without_sample {
    raises {toggle::swing {0 1 4 5} {0.0 0.3 0.0 0.3} 0 2 3} "period 1 of 3 holds no sample"
    raises {toggle::swing {0 1 2 3} {0.0 0.3 0.0 0.3} 0 2 3} "period 2 of 3 holds no sample"
}

case toggle_trace_garbled_or_missing {
    set dir [fresh_dir toggle_trace_broken]
    raises {toggle_judge follower [file join $toggle_cases garbled.txt] 60.0} "*garbled value 3.14x0000000e+00*"
    raises {toggle_judge follower [file join $dir absent.txt] 60.0} "no trace *"
    set path [file join $dir toggle_60.0000.txt]
    toggle_follower_trace $path 60.0 0.30 0.30
    set text [ngspice::slurp $path]
    write_file $path [join [lrange [split $text \n] 0 8000] \n]
    raises {toggle_judge follower $path 60.0} "*ends at*"
    write_file $path [string map {" wire_n" " wire_q"} $text]
    raises {toggle_judge follower $path 60.0} "no vector wire_n*"
}

# latch judgement
case toggle_latch_one_crossing_per_period {
    set dir [fresh_dir toggle_latch_good]
    set path [file join $dir toggle_40.0000.txt]
    toggle_latch_trace $path 40.0
    set result [toggle_judge latch $path 40.0]
    check {[dict get $result pass] == 1} $result
    check {[dict get $result reason] eq "locked, swing reached"} $result
    check {abs([dict get $result swing] - 0.3) < 1e-3} $result
}

case toggle_latch_missing_crossing {
    set dir [fresh_dir toggle_latch_missing]
    set path [file join $dir toggle_40.0000.txt]
    toggle_latch_trace $path 40.0 toggle_sign_missing
    set result [toggle_judge latch $path 40.0]
    check {[dict get $result pass] == 0} $result
    check {[string match "output edges 2 input periods apart*" [dict get $result reason]]} $result
}

case toggle_latch_extra_crossing {
    set dir [fresh_dir toggle_latch_extra]
    set path [file join $dir toggle_40.0000.txt]
    toggle_latch_trace $path 40.0 toggle_sign_extra
    set result [toggle_judge latch $path 40.0]
    check {[dict get $result pass] == 0} $result
    check {[string match "output edges 0 input periods apart*" [dict get $result reason]]} $result
}

# 0.4% fast: one crossing in every clock period, drifting by 0.25 of a period
case toggle_latch_running_free {
    set dir [fresh_dir toggle_latch_free]
    set path [file join $dir toggle_40.0000.txt]
    toggle_latch_trace $path 40.0 toggle_sign_kept 1.004
    set result [toggle_judge latch $path 40.0]
    check {[dict get $result pass] == 0} $result
    check {[string match "not locked*" [dict get $result reason]]} $result
}

# a latch that passes every edge but swings 0.24 V fails on the swing
case toggle_latch_short_swing {
    set dir [fresh_dir toggle_latch_swing]
    set path [file join $dir toggle_40.0000.txt]
    toggle_latch_trace $path 40.0
    set text [ngspice::slurp $path]
    set lines [list [lindex [split $text \n] 0]]
    foreach line [lrange [split [string trim $text] \n] 1 end] {
        lassign $line time input output
        lappend lines [format "%.10e %.10e %.10e %.10e %.10e" $time $input [expr {0.8 * $output}] \
            [expr {3.15 + 0.4 * $output}] [expr {3.15 - 0.4 * $output}]]
    }
    write_file $path [join $lines \n]
    set result [toggle_judge latch $path 40.0]
    check {[dict get $result pass] == 0 && abs([dict get $result swing] - 0.24) < 1e-3} $result
    check {[string match "swing 0.24* V on the * output under 0.25 V" [dict get $result reason]]} $result
}

# setup and deck
case toggle_setup_unknown_cell {
    set netlist [file join $toggle_cases ideal_follower.spice]
    raises {toggle::setup $netlist cml_div2_2} "unknown cell cml_div2_2: not a cml_ef or cml_latch cell"
    raises {toggle::setup $netlist cml_ef_4} "no subcircuit cml_ef_4 in *"
    raises {toggle::setup [file join $toggle_cases latch_without_follower.spice] cml_latch_4} "no subcircuit cml_ef_4 in *"
    raises {toggle::setup [file join $toggle_cases absent.spice] cml_ef_2} "no file *"
}

case toggle_setup_budget_departs {
    set dir [fresh_dir toggle_budget]
    set text [ngspice::slurp [file join $root benches swing.sp]]
    set path [write_file [file join $dir swing.sp] [string map {wire_um=40.0 wire_um=40.1} $text]]
    raises {toggle::budget_subcircuit $path} "the load budget of * departs from the template: wire_um is 40.1*"
    set budget [toggle::budget_subcircuit [file join $root benches swing.sp]]
    check {[string match ".subckt load_budget p n clock vb vcc vee level=0 *" $budget]} $budget
    check {[string match "*\n.ends" $budget] && [toggle_count $budget {npn13G2}] == 12} $budget
}

case toggle_deck_port_not_connected {
    set setup [toggle::setup [file join $toggle_cases extra_port.spice] cml_ef_2]
    raises {toggle::deck $setup header.spice cells.spice 50e9 1e-9 1e-13 trace.txt} \
        "cml_ef_2 has a port spare that the deck does not connect"
}

case toggle_deck_follower_connections {
    set dir [fresh_dir toggle_deck_follower]
    foreach drive {2 4} ohm {150 75} {
        set setup [toggle::setup [toggle_netlist $dir [list cml_bias_2 cml_ef_$drive]] cml_ef_$drive]
        check {[dict get $setup load_ohm] == $ohm} [dict remove $setup subcircuits]
        set deck [toggle::deck $setup header.spice cells.spice 50e9 1e-9 1e-13 trace.txt]
        foreach line [list "xbias vb vcc 0 cml_bias_2" \
                "vsource_p source_p 0 sin({vdd - 0.15} 0.15 5e+10)" \
                "vsource_n source_n 0 sin({vdd - 0.15} -0.15 5e+10)" \
                "rsource_p source_p a $ohm" "rsource_n source_n a_n $ohm" \
                "xdut a a_n p n vb vcc 0 cml_ef_$drive" \
                "xload p n load_clk vb vcc 0 load_budget level=1" \
                "vload_clk load_clk 0 {vdd - 0.92}" \
                "let wire_p = v(p)" "let wire_n = v(n)" "let output = v(p) - v(n)"] {
            check {[lsearch -exact [split $deck \n] $line] >= 0} "drive $drive: $line"
        }
        check {[toggle_count $deck {^\.subckt load_budget }] == 1}
        check {[toggle_count $deck {^r\S+ \S+ \S+ \S+$}] == 2}
    }
}

case toggle_deck_latch_connections {
    set dir [fresh_dir toggle_deck_latch]
    foreach drive {2 4} ohm {150 75} {
        set setup [toggle::setup [toggle_netlist $dir [list cml_bias_2 cml_ef_$drive cml_latch_$drive]] cml_latch_$drive]
        check {[dict get $setup load_ohm] == $ohm && [dict get $setup follower] eq "cml_ef_$drive"}
        lassign [dict get $setup degeneration] width length
        check {abs($width - 3.2e-6) < 1e-12 && abs($length - 2.2e-6) < 1e-12} [dict get $setup degeneration]
        set deck [toggle::deck $setup header.spice cells.spice 50e9 1e-9 1e-13 trace.txt]
        foreach line [list "xbias vb vcc 0 cml_bias_2" \
                "vsource_p source_p 0 sin({vdd - 0.15} 0.125 5e+10)" \
                "vsource_n source_n 0 sin({vdd - 0.15} -0.125 5e+10)" \
                "rsource_p source_p a 150" "rsource_n source_n a_n 150" \
                "xfollower a a_n clk clk_n vb vcc 0 cml_ef_$drive" \
                "vdata_p data_p 0 sin({vdd - 0.15} 0.15 2.5e+10 0 0 45)" \
                "vdata_n data_n 0 sin({vdd - 0.15} -0.15 2.5e+10 0 0 45)" \
                "rdata_p data_p d $ohm" "rdata_n data_n d_n $ohm" \
                "xdut d d_n clk clk_n p n vb vcc 0 cml_latch_$drive" \
                "vload_clk load_clk 0 {vdd - 0.92}"] {
            check {[lsearch -exact [split $deck \n] $line] >= 0} "drive $drive: $line"
        }
        check {[toggle_count $deck {^xload_q_[12][pnct] .* npn13G2 Nx=1$}] == 8}
        check {[toggle_count $deck {^xload_q_[12][pn] vcc [pn] }] == 4}
        check {[toggle_count $deck {^cload_q(p|n|pair) }] == 3}
        check {[toggle_count $deck {^r\S+ \S+ \S+ \S+$}] == 4}
    }
}

# search
proc toggle_below {limit ghz} {
    lappend ::toggle_asked $ghz
    expr {$ghz <= $limit}
}

# the toggle search is the divider sweep's: 5 GHz, 16 GHz steps up to
# 197 GHz, then five halvings to 0.5 GHz
case toggle_search_points {
    set ::toggle_asked {}
    set found [divider::search {toggle_below 68.2}]
    check {[dict get $found fmax] == 68.0 && [dict get $found step] == 0.5} $found
    check {$::toggle_asked eq {5.0 21.0 37.0 53.0 69.0 61.0 65.0 67.0 68.0 68.5}} $::toggle_asked
    set ::toggle_asked {}
    raises {divider::search {toggle_below 1000}} "no failing point up to 197.0 GHz"
}

# the bench on stand-in cells
case toggle_bench_by_hand {
    # 0.30 V through 100 GHz: 0.25 V at 100 * sqrt(1.2^2 - 1) = 66.33 GHz, so
    # 66 GHz passes with 0.30 / sqrt(1 + 0.66^2) = 0.2504 V and 66.5 GHz fails
    set dir [fresh_dir toggle_bench_rc]
    set header [toggle_tt_header $dir]
    lassign [run_bench toggle.tcl $dir $header [file join $toggle_cases rc_follower.spice] cml_ef_2] status output errors
    check {$status == 0} "$output $errors"
    check {[ngspice::values $output {toggle_ghz swing_v}] eq {toggle_ghz 66 swing_v 0.2504}} $output
    set csv [split [string trim [ngspice::slurp [file join $dir toggle.csv]]] \n]
    check {[lindex $csv 0] eq "ghz,pass,swing_v,reason"}
    check {[llength $csv] == 11} $csv
    check {[string match {66.5000,0,0.249*,"swing 0.249* V on the positive output under 0.25 V"} [lindex $csv end]]} $csv
    check {[toggle_count $errors {^toggle: [0-9.]+ GHz (passes|fails)}] == 10} $errors

    # the slower filter on Y_N instead
    set swapped [write_file [file join $dir swapped.spice] \
        [string map {1.591549f 1.446863f 1.446863f 1.591549f} [ngspice::slurp [file join $toggle_cases rc_follower.spice]]]]
    lassign [run_bench toggle.tcl $dir $header $swapped cml_ef_2] status output errors
    check {$status == 0} "$output $errors"
    check {[ngspice::values $output {toggle_ghz swing_v}] eq {toggle_ghz 66 swing_v 0.2504}} $output
    check {[string match {*"swing 0.249* V on the negative output under 0.25 V"} [string trim [ngspice::slurp [file join $dir toggle.csv]]]]}
}

case toggle_bench_first_point_fails {
    set dir [fresh_dir toggle_bench_dead]
    lassign [run_bench toggle.tcl $dir [toggle_tt_header $dir] [file join $toggle_cases dead_follower.spice] cml_ef_2] status output errors
    check {$status == 0} "$output $errors"
    check {[string trim $output] eq "toggle_ghz = 0"} $output
    check {[string match "*no passing point, so no swing*" $errors]} $errors
    check {[llength [split [string trim [ngspice::slurp [file join $dir toggle.csv]]] \n]] == 2}
}

case toggle_bench_runs_off_its_top {
    set dir [fresh_dir toggle_bench_ideal]
    lassign [run_bench toggle.tcl $dir [toggle_tt_header $dir] [file join $toggle_cases ideal_follower.spice] cml_ef_2] status output errors
    check {$status != 0}
    check {![string match *toggle_ghz* $output]} $output
    check {[string match "*toggle: no failing point up to 197.0 GHz*" $errors]} $errors
}

case toggle_bench_arguments_and_failed_run {
    set dir [fresh_dir toggle_bench_broken]
    set header [toggle_tt_header $dir]
    set netlist [file join $toggle_cases ideal_follower.spice]
    lassign [run_bench toggle.tcl $dir $header $netlist] status output errors
    check {$status != 0 && [string match "toggle: one cell, not 0*" $errors]} $errors
    lassign [run_bench toggle.tcl $dir $header $netlist cml_ef_2 cml_ef_2] status output errors
    check {$status != 0 && [string match "toggle: one cell, not 2*" $errors]} $errors
    set broken [write_file [file join $dir broken.spice] "[ngspice::slurp $netlist]\nxbroken n1 n2 nokit_cell"]
    lassign [run_bench toggle.tcl $dir $header $broken cml_ef_2] status output errors
    check {$status != 0}
    check {![string match *toggle_ghz* $output]} $output
    check {[string match "toggle: ngspice*" $errors]} $errors
}

# the swing of one point of the extracted cml_ef_2 read by ngspice as the
# peak-to-peak of each wire over the judged window
case toggle_follower_swing_against_ngspice {
    set dir [fresh_dir toggle_follower_second]
    set header [toggle_tt_header $dir]
    set netlist [toggle_netlist $dir {cml_bias_2 cml_ef_2}]
    set setup [toggle::setup $netlist cml_ef_2]
    ngspice::setup $dir $header
    lassign [divider::point_times 68.0] period start stop step
    set window [expr {$start + $divider::judged_periods * $period}]
    set deck [toggle::deck $setup $header $netlist 68e9 $stop $step trace.txt [list \
        "meas tran pp_p pp v(p) from=$start to=$window" \
        "meas tran pp_n pp v(n) from=$start to=$window" \
        "meas tran pp_a pp v(a) from=$start to=$window" \
        {echo "measured_p = $&pp_p"} {echo "measured_n = $&pp_n"} {echo "measured_a = $&pp_a"}]]
    set measured [ngspice::values [divider::run_deck $dir second $deck] {measured_p measured_n measured_a}]
    set result [toggle::judge_trace $setup [divider::read_trace [file join $dir trace.txt] $stop $step] $period $start]
    check {abs([dict get $result swings p] - [dict get $measured measured_p]) < 0.5e-3} "$result $measured"
    check {abs([dict get $result swings n] - [dict get $measured measured_n]) < 0.5e-3} "$result $measured"

    # the input wire swings well above the output at this frequency
    check {[dict get $measured measured_a] - [dict get $measured measured_p] > 0.01} $measured
}

# one latch point on the extracted cells, its swing against ngspice's peak to peak
case toggle_latch_point_against_ngspice {
    set dir [fresh_dir toggle_latch_point]
    set header [toggle_tt_header $dir]
    set netlist [toggle_netlist $dir {cml_bias_2 cml_ef_2 cml_latch_2}]
    set setup [toggle::setup $netlist cml_latch_2]
    ngspice::setup $dir $header
    lassign [divider::point_times 30.0] period start stop step
    set window [expr {$start + $divider::judged_periods * $period}]
    set deck [toggle::deck $setup $header $netlist 30e9 $stop $step trace.txt [list \
        "meas tran pp_p pp v(p) from=$start to=$window" \
        "meas tran pp_n pp v(n) from=$start to=$window" \
        {echo "measured_p = $&pp_p"} {echo "measured_n = $&pp_n"}]]
    set measured [ngspice::values [divider::run_deck $dir second $deck] {measured_p measured_n}]
    set result [toggle::judge_trace $setup [divider::read_trace [file join $dir trace.txt] $stop $step] $period $start]
    check {[dict get $result pass] == 1} $result
    check {abs([dict get $result swings p] - [dict get $measured measured_p]) < 1e-3} "$result $measured"
    check {abs([dict get $result swings n] - [dict get $measured measured_n]) < 1e-3} "$result $measured"
}
