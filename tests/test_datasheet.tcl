source [file join $root char datasheet.tcl]
set datasheet_cases [file join $cases datasheet]

proc small_cell {} {
    datasheet::read_cell [file join $::datasheet_cases small.lib] small_1
}

# hand value: the middle of the 2 by 2 table is the mean of its corners, 0.25 ns
case datasheet_units_scaled {
    lassign [small_cell] library cell
    check {[datasheet::unit $library time_unit] == 1e-9}
    check {abs([datasheet::unit $library capacitive_load_unit] - 1e-12) < 1e-24}
    set timing [datasheet::timing $cell X A combinational]
    check {abs([datasheet::lookup $library $timing cell_rise 20 11] - 250.0) < 1e-9}
    check {abs([datasheet::lookup $library $timing cell_rise 10 21] - 300.0) < 1e-9}
    raises {datasheet::lookup $library $timing cell_rise 9.9 11} "*lies outside*"
    raises {datasheet::lookup $library $timing cell_rise 20 21.1} "*lies outside*"
    check {abs([datasheet::capacitance $library $cell A] - 2.0) < 1e-9}
    check {abs([datasheet::static_power_mw $library $cell] - 2e-3) < 1e-15}
}

case datasheet_garbled_unit {
    raises {datasheet::unit {library {} {time_unit 1xs} {} group} time_unit} "unknown prefix*"
    raises {datasheet::unit {library {} {time_unit ns} {} group} time_unit} "garbled time_unit*"
}

case datasheet_missing_cell_and_arc {
    raises {datasheet::read_cell [file join $datasheet_cases small.lib] large_1} "no cell large_1"
    lassign [small_cell] library cell
    raises {datasheet::timing $cell X A rising_edge} "*no rising_edge arc from A to X"
    raises {datasheet::read_cell [file join $datasheet_cases none.lib] small_1} "no file*"
}

case datasheet_unclosed_cell {
    raises {datasheet::cell_text "cell (small_1) \{ area : 1;" small_1} "cell small_1 is not closed"
}

case datasheet_swing_from_log {
    set log [ngspice::slurp [file join $datasheet_cases swing.out]]
    check {abs([datasheet::swing $log q] - 0.3222) < 1e-9}
    raises {datasheet::swing $log qn} "garbled qn_low*"
    raises {datasheet::swing $log y} "the swing log has 0 values of y_high"
    raises {datasheet::swing "$log\nq_high = 3.2" q} "the swing log has 2 values of q_high"
}

case datasheet_lef_area_of_its_macro {
    check {[liberty::lef_area [file join $datasheet_cases block.lef] small_1] == 1728.0}
    check {[liberty::lef_area [file join $datasheet_cases block.lef] other_1] == 2.0}
    raises {liberty::lef_area [file join $datasheet_cases block.lef] large_1} "no SIZE for large_1*"
}

# Hand check of two figures that the datasheet takes from different runs: the
# latch's supply current from the Liberty static power over VCC against its swing
# over the load rppd, (260 ohm/sq * 1.72 um + 70 ohm um) / 3.4 um = 152.1 ohm at tt.
case datasheet_latch_current_against_swing {
    set rows [datasheet::figures cml_latch_2 $root [file join $root build lib] \
        [file join $root build signoff cml.sim.swing spec swing] $env(PDK_ROOT)]
    set current [dict get $rows "Supply current (mA)" tt]
    set swing [dict get $rows "Swing of Q (V)" tt]
    set by_hand [expr {$swing / 152.1 * 1000}]
    check {abs($current - $by_hand) / $by_hand < 0.03} "supply $current mA, swing over load $by_hand mA"
}

# The same at drive 4, whose two loads on each wire give 76.05 ohm.
case datasheet_latch_4_current_against_swing {
    set rows [datasheet::figures cml_latch_4 $root [file join $root build lib] \
        [file join $root build signoff cml.sim.swing spec swing] $env(PDK_ROOT)]
    set current [dict get $rows "Supply current (mA)" tt]
    set swing [dict get $rows "Swing of Q (V)" tt]
    set by_hand [expr {$swing / 76.05 * 1000}]
    check {abs($current - $by_hand) / $by_hand < 0.03} "supply $current mA, swing over load $by_hand mA"
    set ports [datasheet::port_rows cml_latch_4 $root [file join $root build lib] $env(PDK_ROOT)]
    foreach row $ports {
        if {[dict get $row pin] in {D_N CLK_N}} {
            check {[string is double -strict [dict get $row tt]] && [string is double -strict [dict get $row slow]]} $row
        }
    }
}

# Hand value of the kit flop as a divider at 20 ps of slew and 10 fF: 20 ps lies
# half way along the slews and 10 fF 0.45 of the way along the loads, so CLK to
# Q_N is 0.15 + 0.45 * 0.2 = 0.24 ns rising and 0.26 ns falling. Setup at 20 ps of
# both slews is 0.055 ns rising and 0.035 ns falling, so the loop takes
# 0.26 + 0.055 = 0.315 ns. The least pulse at 20 ps is 0.100 ns, and twice that
# is shorter, so the figure is 1 / 0.315 ns.
case datasheet_kit_toggle_by_hand {
    lassign [datasheet::read_cell [file join $::datasheet_cases flop.lib] flop_1] library cell
    set toggle {loop {Q_N CLK rising_edge} setup {D CLK setup_rising} pulse CLK}
    check {abs([datasheet::kit_toggle_ghz $library $cell $toggle] - 1000.0 / 315.0) < 1e-6}
}

# a pulse width that outlasts the loop sets the period in its place
case datasheet_kit_toggle_pulse_bound {
    lassign [datasheet::read_cell [file join $::datasheet_cases flop.lib] flop_1] library cell
    set pin [lindex [liberty::children $cell pin CLK] 0]
    set group [lindex [liberty::children $pin timing] 0]
    set table [lindex [liberty::children $group rise_constraint] 0]
    check {abs([datasheet::pulse_width $library $table 20] - 100.0) < 1e-9}
    raises {datasheet::pulse_width $library $table 40} "*lies outside*"
    set text [ngspice::slurp [file join $::datasheet_cases flop.lib]]
    set wide [string map {{"0.080, 0.120"} {"0.180, 0.220"}} $text]
    write_file [file join [fresh_dir flop_wide] flop.lib] $wide
    lassign [datasheet::read_cell [file join $::scratch flop_wide flop.lib] flop_1] library cell
    set toggle {loop {Q_N CLK rising_edge} setup {D CLK setup_rising} pulse CLK}
    check {abs([datasheet::kit_toggle_ghz $library $cell $toggle] - 1000.0 / 400.0) < 1e-6}
}

case datasheet_bench_figure {
    set dir [fresh_dir bench_figure]
    write_file [file join $dir good.log] "div_sweep: 9 points\nfmax_in_ghz = 48.5\n"
    check {[datasheet::bench_figure [file join $dir good.log] fmax_in_ghz] == 48.5}
    write_file [file join $dir twice.log] "fmax_in_ghz = 48.5\nfmax_in_ghz = 47\n"
    raises {datasheet::bench_figure [file join $dir twice.log] fmax_in_ghz} "*has 2 values of fmax_in_ghz"
    write_file [file join $dir garbled.log] "fmax_in_ghz = 4x8\n"
    raises {datasheet::bench_figure [file join $dir garbled.log] fmax_in_ghz} "garbled fmax_in_ghz*"
    write_file [file join $dir negative.log] "fmax_in_ghz = -1\n"
    raises {datasheet::bench_figure [file join $dir negative.log] fmax_in_ghz} "garbled fmax_in_ghz*"
    raises {datasheet::bench_figure [file join $dir none.log] fmax_in_ghz} "*no file*"
}

# drive 4 wiring table: the greater end of each span, in either order
case datasheet_projection_table {
    lassign [datasheet::projection_table [file join $datasheet_cases projection.txt]] revision table
    check {$revision eq "0123456789ab"}
    check {[dict get $table "Q, Q_N, I, I_N in all"] eq {21.6 28.1}} [dict get $table "Q, Q_N, I, I_N in all"]
    check {[dict get $table "Q, Q_N, I, I_N to the complement"] eq {8.1 10.5}}
    check {[dict get $table tail] eq {7.0 9.2}}
    check {[dict size $table] == 4}
    check {[datasheet::span_top "5.7 to 5.2 fF" here] == 5.7}
    check {[datasheet::span_top "5.2 to 5.7 fF" here] == 5.7}
}

case datasheet_projection_table_garbled {
    set text [ngspice::slurp [file join $datasheet_cases projection.txt]]
    set dir [fresh_dir projection_garbled]
    foreach {name from to pattern} {
        none {9.2 fF |} {none |} "*unreadable span 'none'"
        unit {9.2 fF |} {9.2 pF |} "*unreadable span '9.2 pF'"
        short {| tail | 7.0 fF | 7.0 fF | 9.2 fF |} {| tail | 7.0 fF | 9.2 fF |} "*unparsed row*"
        reversed {| 7.0 fF | 9.2 fF |} {| 9.3 fF | 9.2 fF |} "*the target of tail lies above its limit"
        header {Drive 4 limit |} {Drive 4 bound |} "*has no drive 4 wiring table"
        revision {at revision 0123456789ab} {} "*names no revision"
    } {
        set path [write_file [file join $dir $name.txt] [string map [list $from $to] $text]]
        raises {datasheet::projection_table $path} $pattern
    }
    raises {datasheet::projection_table [file join $dir absent.txt]} "no file*"
}

# Nets set just past and just under each bound of projection.txt: Q 28.09 fF
# in all against 28.1, 10.51 fF to Q_N against 10.5, the tail 9.21 fF against
# 9.2, data 7.39 and emitter_a 7.41 fF against 7.4, emitter_b 5.71 fF against
# a target of 5.7.
case datasheet_wiring_words {
    lassign [datasheet::projection_table [file join $datasheet_cases projection.txt]] revision table
    set rows [datasheet::budget_rows [file join $datasheet_cases latch4.spice] {outputs {Q Q_N} latches {""}} $table]
    set words {}
    foreach row $rows {
        dict set words "[dict get $row net] [dict get $row part]" [dict get $row word]
    }
    check {[llength $rows] == 9} $words
    foreach {key word} {
        "Q in all" "within the limit" "Q to Q_N" "over the limit"
        "Q_N in all" "within the target" "Q_N to Q" "over the limit"
        "tail in all" "over the limit" "data in all" "within the limit"
        "hold in all" "within the target" "emitter_a in all" "over the limit"
        "emitter_b in all" "within the limit"
    } {
        check {[dict get $words $key] eq $word} "$key: [dict get $words $key]"
    }
    foreach row $rows {
        if {[dict get $row net] eq "tail"} {
            check {abs([dict get $row value] - 9.21) < 1e-9 && [dict get $row limit] == 9.2} $row
        }
    }
}

case datasheet_wiring_missing_net_or_class {
    lassign [datasheet::projection_table [file join $datasheet_cases projection.txt]] revision table
    set dir [fresh_dir wiring_missing]
    set text [ngspice::slurp [file join $datasheet_cases latch4.spice]]
    set netlist [write_file [file join $dir latch4.spice] [regsub -line {^C7 .*$} $text ""]]
    raises {datasheet::budget_rows $netlist {outputs {Q Q_N} latches {""}} $table} "no wiring capacitance on net emitter_b"
    raises {datasheet::budget_rows [file join $datasheet_cases latch4.spice] {outputs {Q Q_N} latches {""}} \
        [dict remove $table tail]} "*has no row 'tail'"
    raises {datasheet::budget_rows [file join $datasheet_cases latch4.spice] {outputs {Q Q_N} latches {xmaster_}} \
        $table} "no wiring capacitance on net xmaster_tail"
}

# run folders of the divider benches as signoff sim leaves them, under a root of their own
proc datasheet_runs {root bench lines {command ""}} {
    foreach corner {tt slow} {
        set dir [file join $root build signoff cml.sim.$bench spec $bench $corner]
        file mkdir $dir
        write_file [file join $dir command.log] [dict get $lines $corner]
        if {$command eq ""} {
            set command "cd $root && bash -e -o pipefail -c 'tclsh benches/$bench.tcl cml_div2_4'"
        }
        write_file [file join $dir command.log.cmd] $command
    }
}

case datasheet_divider_runs {
    set runs_root [fresh_dir divider_runs]
    datasheet_runs $runs_root div_sweep {
        tt "div_sweep: cml_div2_4 through cml_ef_4, slice load, 11 points\nfmax_in_ghz = 82"
        slow "div_sweep: cml_div2_4 through cml_ef_4, slice load, 10 points\nfmax_in_ghz = 62"
    }
    datasheet_runs $runs_root div_sweep_budget {
        tt "div_sweep: cml_div2_4 through cml_ef_4, budget load, 11 points\nfmax_in_ghz = 71"
        slow "div_sweep: cml_div2_4 through cml_ef_4, budget load, 10 points\nfmax_in_ghz = 53.5"
    } "cd $runs_root && bash -e -o pipefail -c 'tclsh benches/div_sweep.tcl cml_div2_4 budget'"
    datasheet_runs $runs_root div_selfosc {
        tt "div_selfosc: cml_div2_2 through cml_ef_2, budget load\nfosc_ghz = 13.5\ndiv_selfosc: cml_div2_4 through cml_ef_4, slice load\nfosc_ghz = 27.41"
        slow "div_selfosc: cml_div2_4 through cml_ef_4, slice load\nfosc_ghz = 21.33\ndiv_selfosc: cml_div2_2 through cml_ef_2, budget load\nfosc_ghz = 11.45"
    }
    set runs [datasheet::divider_runs cml_div2_4 $runs_root {div_sweep div_sweep_budget}]
    check {[llength $runs] == 3}
    lassign $runs slice budget selfosc
    check {[dict get $slice load] eq "slice" && [dict get $slice figures] eq {tt 82 slow 62}} $slice
    check {[dict get $budget command] eq "tclsh benches/div_sweep.tcl cml_div2_4 budget"} $budget
    check {[dict get $budget figures] eq {tt 71 slow 53.5}} $budget
    check {[dict get $selfosc figures] eq {tt 27.41 slow 21.33} && [dict get $selfosc follower] eq "cml_ef_4"} $selfosc
    check {[datasheet::sweep_label $runs $budget] eq "Maximum toggle rate, input frequency with the load budget (GHz)"}
    check {[datasheet::sweep_label [list $slice $selfosc] $slice] eq "Maximum toggle rate, input frequency (GHz)"}
    raises {datasheet::divider_runs cml_div2_2 $runs_root {div_sweep}} "*names 0 runs of cml_div2_2"
    raises {datasheet::divider_runs cml_div2_4 $runs_root {div_sweep div_sweep_absent}} "no file*"

    # a corner run with another load, and a command that signoff did not write
    datasheet_runs $runs_root div_sweep_mixed {
        tt "div_sweep: cml_div2_4 through cml_ef_4, slice load\nfmax_in_ghz = 82"
        slow "div_sweep: cml_div2_4 through cml_ef_4, budget load\nfmax_in_ghz = 53.5"
    }
    raises {datasheet::divider_runs cml_div2_4 $runs_root {div_sweep_mixed}} "the runs of div_sweep_mixed differ between corners*"
    write_file [file join $runs_root build signoff cml.sim.div_sweep spec div_sweep slow command.log.cmd] "tclsh benches/div_sweep.tcl"
    raises {datasheet::divider_runs cml_div2_4 $runs_root {div_sweep}} "unparsed command in*"
}

# phase of Q from the sweep's run folders; 0.18 * ps * GHz is the phase in
# degrees, since the output period is 2000 / GHz ps
proc datasheet_phase_log {ps degrees {ghz 49} {fmax 49}} {
    return "div_sweep: cml_div2_2 through cml_ef_2, budget load, 9 points\ndiv_sweep: phase of Q against I over 32 rising crossings of I\nfmax_in_ghz = $fmax\nphase_ghz = $ghz\nq_phase_ps = $ps\nq_phase_deg = $degrees"
}

proc datasheet_phase_runs {root tt slow} {
    datasheet_runs $root div_sweep_2 [dict create tt $tt slow $slow] \
        "cd $root && bash -e -o pipefail -c 'tclsh benches/div_sweep.tcl cml_div2_2'"
}

case datasheet_phase_q_leads {
    # 10.252 ps at 49 GHz: 0.18 * 10.252 * 49 = 90.42 degrees
    set phase_root [fresh_dir datasheet_phase_leads]
    datasheet_phase_runs $phase_root [datasheet_phase_log -10.252 -90.42] [datasheet_phase_log -12.5 -90.00 40 40]
    set run [datasheet::phase_run cml_div2_2 $phase_root div_sweep_2]
    check {[dict get $run figures] eq {tt {-10.252 -90.42 49} slow {-12.5 -90.00 40}}} $run
    check {[dict get $run command] eq "tclsh benches/div_sweep.tcl cml_div2_2"} $run
    set text [datasheet::phase_text $run]
    check {[string match "*negative where Q crosses first. Q leads I by 10.25 ps (90.4 degrees) at an input of 49.0 GHz in the tt run of div_sweep_2 (`tclsh benches/div_sweep.tcl cml_div2_2`), and Q leads I by 12.50 ps (90.0 degrees) at an input of 40.0 GHz in its slow run." $text]} $text
}

case datasheet_phase_q_lags {
    # 5 ps late at 37 GHz: 0.18 * 5 * 37 = 33.3 degrees
    set phase_root [fresh_dir datasheet_phase_lags]
    datasheet_phase_runs $phase_root [datasheet_phase_log -10.252 -90.42] [datasheet_phase_log 5.000 33.30 37 37]
    set run [datasheet::phase_run cml_div2_2 $phase_root div_sweep_2]
    check {[lindex [dict get $run figures slow] 0] > 0}
    check {[string match "*, and Q lags I by 5.00 ps (33.3 degrees) at an input of 37.0 GHz in its slow run." [datasheet::phase_text $run]]}
    check {[datasheet::phase_words 0 0] eq "Q is in phase with I"}

    # 0.18 * 10.252 * 49 = 90.4226, so 0.04 degrees off is read and 0.06 is not
    datasheet_phase_runs $phase_root [datasheet_phase_log -10.252 -90.46] [datasheet_phase_log -10.252 -90.38]
    check {[dict get [datasheet::phase_run cml_div2_2 $phase_root div_sweep_2] figures] eq {tt {-10.252 -90.46 49} slow {-10.252 -90.38 49}}}
}

case datasheet_phase_missing_or_garbled {
    set phase_root [fresh_dir datasheet_phase_bad]
    set good [datasheet_phase_log -10.252 -90.42]
    raises {datasheet::phase_run cml_div2_2 $phase_root div_sweep_2} "no file*"
    foreach {slow pattern} [list \
            [string map {"q_phase_ps = -10.252\n" ""} $good] "*has 0 values of q_phase_ps" \
            [string map {"q_phase_deg = -90.42" "q_phase_deg = -9o.42"} $good] "garbled q_phase_deg*" \
            [string map {"q_phase_ps = -10.252" "q_phase_ps = nan"} $good] "garbled q_phase_ps*" \
            [datasheet_phase_log -10.252 90.42] "*disagree at 49 GHz" \
            [datasheet_phase_log -10.252 -90.48] "*disagree at 49 GHz" \
            [datasheet_phase_log -10.252 -90.36] "*disagree at 49 GHz" \
            [datasheet_phase_log -5.126 -90.42] "*disagree at 49 GHz" \
            [datasheet_phase_log -10.252 -90.42 48.5 49] "*not at the highest locked point of 49 GHz" \
            [string map {"cml_div2_2" "cml_div2_4"} $good] "*names 0 sweeps of cml_div2_2"] {
        datasheet_phase_runs $phase_root $good $slow
        raises {datasheet::phase_run cml_div2_2 $phase_root div_sweep_2} $pattern
    }
}
# hand value: 2 x 0.1 ps / (ln 2 x 0.30 V / 2 mA) = 1.924 fF
case datasheet_imbalance_limit_by_hand {
    check {abs([datasheet::imbalance_limit_ff] - 1.9236) < 1e-3}
}

proc pair_cell {name} {
    datasheet::read_cell [file join $::datasheet_cases pairs.lib] $name
}

# 1.92 fF passes and 1.93 fF fails, with the larger pin first or second
case datasheet_imbalance_against_the_limit {
    foreach name {under_1 under_swapped_1} {
        lassign [pair_cell $name] library cell
        set difference [datasheet::imbalance $library $cell A]
        check {abs($difference - 1.92) < 1e-9} $name
        check {[datasheet::judge_pair $name A $difference {}] eq "within the limit"}
    }
    foreach name {over_1 over_swapped_1} {
        lassign [pair_cell $name] library cell
        set difference [datasheet::imbalance $library $cell A]
        check {abs($difference - 1.93) < 1e-9} $name
        raises {datasheet::judge_pair $name A $difference {}} "A and A_N of $name differ by 1.93 fF, over the 1.92 fF limit"
    }
}

case datasheet_imbalance_missing_or_garbled_pin {
    lassign [pair_cell single_1] library cell
    raises {datasheet::imbalance $library $cell A} "*has no pin A_N"
    lassign [pair_cell garbled_1] library cell
    raises {datasheet::imbalance $library $cell A} "*"
    raises {datasheet::read_cell [file join $datasheet_cases swing.out] under_1} "*"
}

# a pair over the limit passes only while signoff/pending lists it, and a listed
# pair within the limit fails, so that the row is removed
case datasheet_imbalance_pending_rows {
    set dir [fresh_dir imbalance_pending]
    set path [write_file [file join $dir pending] "library:balance:over_1:A  over the limit\nlibrary:cell:other  not drawn"]
    set listed [datasheet::listed_pairs $path]
    check {$listed eq {over_1:A}} $listed
    check {[datasheet::judge_pair over_1 A 1.93 $listed] eq "over the limit, listed in signoff/pending"}
    raises {datasheet::judge_pair over_1 A 1.92 $listed} "signoff/pending lists library:balance:over_1:A*"
    raises {datasheet::judge_pair over_1 B 1.93 $listed} "B and B_N of over_1*"
    raises {datasheet::listed_pairs [file join $dir none]} "*"
}

# the greatest imbalance over both corners is judged, whichever corner holds it
case datasheet_imbalance_greatest_corner {
    foreach {tt slow} {11.0 11.95 11.95 11.0} {
        set dir [fresh_dir imbalance_corners_$tt]
        foreach {file value} [list cml_tt_3p30V_25C.lib $tt cml_slow_3p135V_85C.lib $slow] {
            write_file [file join $dir $file] [format {library (corner) {
  capacitive_load_unit (1, ff);
  cell (cml_ef_2) {
    pin (A) { direction : input; capacitance : 10.0; }
    pin (A_N) { direction : input; capacitance : %s; }
  }
}} $value]
        }
        raises {datasheet::balance cml_ef_2 $dir {}} "A and A_N of cml_ef_2 differ by 1.95 fF*"
        set judged [datasheet::balance cml_ef_2 $dir {cml_ef_2:A}]
        check {[lindex $judged 0 0] eq "A" && abs([lindex $judged 0 1] - 1.95) < 1e-9} $judged
    }
    set dir [fresh_dir imbalance_corners_under]
    foreach file {cml_tt_3p30V_25C.lib cml_slow_3p135V_85C.lib} {
        write_file [file join $dir $file] {library (corner) {
  capacitive_load_unit (1, ff);
  cell (cml_ef_2) {
    pin (A) { direction : input; capacitance : 10.0; }
    pin (A_N) { direction : input; capacitance : 11.0; }
  }
}}
    }
    set judged [datasheet::balance cml_ef_2 $dir {}]
    check {[llength $judged] == 1 && [lindex $judged 0 2] eq "within the limit"} $judged
}

# second simulation: two RC wires behind the drive 2 load, one carrying the limit
# more than its pair, cross later by the crossing shift within the linear estimate
case datasheet_imbalance_limit_against_simulation {
    set dir [fresh_dir imbalance_shift]
    set template [divider::template]
    set ohm [expr {[dict get $template swing nominal] / ([dict get $template tail nominal_ma] * 1e-3)}]
    set deck [file join $dir shift.sp]
    write_file $deck [format {* crossing of a pair with one wire heavier
vp inp 0 pulse(0 1 1p 0.001p 0.001p 100p 200p)
vn inn 0 pulse(1 0 1p 0.001p 0.001p 100p 200p)
r1 inp a %1$g
c1 a 0 10f
r2 inn an %1$g
c2 an 0 10f
r3 inp b %1$g
c3 b 0 %2$gf
r4 inn bn %1$g
c4 bn 0 10f
.control
tran 0.001p 20p
meas tran balanced when v(a)=v(an) cross=1
meas tran heavier when v(b)=v(bn) cross=1
.endc
.end} $ohm [expr {10.0 + [datasheet::imbalance_limit_ff]}]]
    set log [exec ngspice -b $deck 2>@1]
    check {[regexp {balanced\s*=\s*(\S+)} $log -> balanced] && [regexp {heavier\s*=\s*(\S+)} $log -> heavier]} $log
    set shift [expr {($heavier - $balanced) * 1e12}]
    check {abs($shift / $datasheet::crossing_shift_ps - 1) < 0.1} "shift $shift ps"
}

# sensitivity curves, the mismatch report and the port levels
case datasheet_sensitivity_table_of_both_corners {
    set run {curves {tt {{1 {} none} {2 200 found}} slow {{2 230 found} {2.83 4 at_most}}}}
    set lines [split [datasheet::sensitivity_table $run] \n]
    check {[lindex $lines 2] eq "| 1.00 | no lock | not run |"} [lindex $lines 2]
    check {[lindex $lines 3] eq "| 2.00 | 200 | 230 |"} [lindex $lines 3]
    check {[lindex $lines 4] eq "| 2.83 | not run | at most 4 |"} [lindex $lines 4]
}

case datasheet_lock_report {
    set dir [fresh_dir lock_report]
    set good [write_file [file join $dir good.txt] "all_locked_ghz = 45\nnominal_ghz = 49\nlocked_at_nominal = 20\nsamples = 30"]
    check {[datasheet::lock_report $good] eq {all_locked_ghz 45 nominal_ghz 49 locked_at_nominal 20 samples 30}}
    raises {datasheet::lock_report [write_file [file join $dir more.txt] "all_locked_ghz = 45\nnominal_ghz = 49\nlocked_at_nominal = 31\nsamples = 30"]} "*31 of 30 samples*"
    raises {datasheet::lock_report [write_file [file join $dir above.txt] "all_locked_ghz = 50\nnominal_ghz = 49\nlocked_at_nominal = 29\nsamples = 30"]} "*29 of 30 samples*"
    raises {datasheet::lock_report [write_file [file join $dir missing.txt] "all_locked_ghz = 45\nnominal_ghz = 49\nsamples = 30"]} "*0 values of locked_at_nominal"
    raises {datasheet::lock_report [file join $dir absent.txt]} "*no file*"
}

case datasheet_port_levels {
    check {[datasheet::level_words input {{vdd - 0.3} vdd}] eq "L0, VCC - 0.3 V to VCC"}
    check {[datasheet::level_words input {{vdd - 1.22} {vdd - 0.92}}] eq "L1, VCC - 1.22 V to VCC - 0.92 V"}
    check {[datasheet::level_words output {{vdd - 0.2} {vdd - 0.05}}] eq "L0, low at or below VCC - 0.2 V, high at or above VCC - 0.05 V"}
    check {[datasheet::level_words output {{vdd - 1.1} {vdd - 1.0}}] eq "L1, low at or below VCC - 1.1 V, high at or above VCC - 1.0 V"}
    raises {datasheet::level_words input {{vdd - 0.3} {vdd - 0.1}}} "unknown input level*"
    raises {datasheet::level_words output {vdd vdd}} "unknown output level*"
    raises {datasheet::level_words input {{vdd + 0.3} vdd}} "garbled level*"
}

# every port of the latch, its levels from signoff/cml.toml and its
# capacitances from the Liberty just built
case datasheet_latch_ports {
    set rows [datasheet::port_rows cml_latch_2 $root [file join $root build lib] $::env(PDK_ROOT)]
    check {[lmap row $rows {dict get $row pin}] eq {D D_N CLK CLK_N Q Q_N VB VCC VEE}}
    set clock [lindex $rows 2]
    check {[dict get $clock direction] eq "input" && [string match "L1, *" [dict get $clock level]]} $clock
    check {[dict get $clock tt] > 10 && [dict get $clock slow] > 10 && [string match "GATE, *" [dict get $clock kit]]} $clock
    check {[dict get [lindex $rows 4] level] eq [datasheet::level_words output {{vdd - 0.2} {vdd - 0.05}}]}
    check {[dict get [lindex $rows 7] direction] eq "power" && [dict get [lindex $rows 8] direction] eq "ground"}
}

# hand values: a load 10% larger leaves 150 / 165, 91% of the speed, and a
# transit frequency of 200 against 250 GHz 80%; 30 against 40 GHz is 75%
case datasheet_corner_text_by_hand {
    set devices {command {tclsh benches/devices.tcl} figures {
        tt {tail_ma 2.0 load_ohm 150 rppd_ohm_square 260 swing_v 0.3 ft_ghz 250 vdd 3.3 degeneration_v 0.43}
        slow {tail_ma 1.8 load_ohm 165 rppd_ohm_square 286 swing_v 0.297 ft_ghz 200 vdd 3.135 degeneration_v 0.385}}}
    set text [datasheet::corner_text "latch's toggle rate" GHz 40.0 30.0 $devices]
    check {[string match "At slow the latch's toggle rate reaches 75% of its tt figure (30.0 against 40.0 GHz).*" $text]} $text
    check {[string match "*to 0.385 against 0.430 V, so a drive 2 tail carries 1.800 against 2.000 mA into a load of 165.0 against 150.0 ohm*" $text]} $text
    check {[string match "*alone would leave 91% of the tt speed*200 against 250 GHz, 80% of its tt figure*" $text]} $text
    check {[string match "*The measured 75% lies below both." $text]} $text
    set text [datasheet::corner_text "latch's toggle rate" GHz 40.0 30.0 $devices "for a reason"]
    check {[string match "*The measured 75% lies below both, for a reason." $text]} $text
    set text [datasheet::corner_text "latch's toggle rate" GHz 40.0 35.2 $devices "for a reason"]
    check {[string match "*The measured 88% lies between the two, nearer the load's." $text]} $text
}

case datasheet_ratio_words_either_order {
    check {[datasheet::ratio_words 80 91 73] eq "lies between the two, nearer the transit frequency's"}
    check {[datasheet::ratio_words 80 73 91] eq "lies between the two, nearer the load's"}
    check {[datasheet::ratio_words 88 91 73] eq "lies between the two, nearer the load's"}
    check {[datasheet::ratio_words 72 91 73] eq "lies below both"}
    check {[datasheet::ratio_words 72 73 91] eq "lies below both"}
    check {[datasheet::ratio_words 92 73 91] eq "lies above both"}
}

case datasheet_toggle_points_read {
    set dir [fresh_dir toggle_points]
    set good [write_file [file join $dir good.csv] "ghz,pass,swing_v,reason\n5.0000,1,0.291101,\"locked, swing reached\"\n37.0000,0,0.2190,\"swing 0.2190 V on the negative output under 0.25 V\""]
    check {[datasheet::read_toggle_points $good] eq {{5.0000 1 0.291101} {37.0000 0 0.2190}}}
    raises {datasheet::read_toggle_points [write_file [file join $dir header.csv] "ghz,pass,swing\n5,1,0.29,\"x\""]} "*no header*"
    raises {datasheet::read_toggle_points [write_file [file join $dir pass.csv] "ghz,pass,swing_v,reason\n5,2,0.29,\"x\""]} "*unparsed line*"
    raises {datasheet::read_toggle_points [write_file [file join $dir swing.csv] "ghz,pass,swing_v,reason\n5,1,high,\"x\""]} "*unparsed line*"
    raises {datasheet::read_toggle_points [write_file [file join $dir empty.csv] "ghz,pass,swing_v,reason"]} "*no point"
    raises {datasheet::read_toggle_points [file join $dir absent.csv]} "no file*"
}

case datasheet_budget_words {
    set level0 [datasheet::budget_words 0 latch's]
    check {[string match "2 upper-pair bases on each wire, each pair with its collectors on VCC and its emitters over a clock device held on and a tail with the latch's own degeneration, and 40 um of pair wire (3.0 fF to ground on each wire and 3.5 fF between the wires)" $level0]} $level0
    set level1 [datasheet::budget_words 1]
    check {[string match "2 pair bases on each wire, each pair on a degenerated tail of its own with its collectors on VCC, and 40 um*" $level1]} $level1
    raises {datasheet::budget_words 2} "no load budget of level 2"
}

# each pin keeps its own figure, whichever of the two is larger
case datasheet_clock_pins {
    set dir [file join $datasheet_cases clocks]
    check {[datasheet::clock_pins $dir div_1] eq {CLK 43.7 CLK_N 42.5}}
    check {[datasheet::clock_pins $dir swapped_1] eq {CLK 42.5 CLK_N 43.7}}
    raises {datasheet::clock_pins $dir single_1} "*has no pin CLK_N"
    raises {datasheet::clock_pins $dir garbled_1} "*"
    raises {datasheet::clock_pins $dir none_1} "*no cell none_1"
    raises {datasheet::clock_pins $datasheet_cases div_1} "no file*"
}

# the follower page's clock pins against the divider's own port table
case datasheet_clock_pins_of_the_built_divider {
    set libdir [file join $root build lib]
    set rows [datasheet::port_rows cml_div2_2 $root $libdir $::env(PDK_ROOT)]
    set ports [dict create]
    foreach row $rows {
        dict set ports [dict get $row pin] [dict get $row tt]
    }
    check {[datasheet::clock_pins $libdir cml_div2_2] eq [list CLK [dict get $ports CLK] CLK_N [dict get $ports CLK_N]]}
}

case datasheet_rate_and_lock_name_their_load {
    set rate {bench toggle_ef_2 command {tclsh benches/toggle.tcl cml_ef_2}
        figures {tt {swing_v 0.251} slow {swing_v 0.2505}}
        points {tt {{5 1 0.287}} slow {{5 1 0.285}}}}
    raises {datasheet::rate_text follower $rate} "the follower's page needs*"
    set text [datasheet::rate_text follower [dict replace $rate clock {cml_div2_2 {CLK 43.7 CLK_N 42.5}}]]
    check {[string match "*with the L1 load budget on Y and Y_N, 2 pair bases on each wire*CLK and CLK_N of cml_div2_2 are 43.7 and 42.5 fF at tt*" $text]} $text
    set text [datasheet::rate_text latch [dict replace $rate bench toggle_latch_2]]
    check {[string match "*L0 load budget on Q and Q_N, 2 upper-pair bases*collectors on VCC*the latch reaches a lower toggle rate than with the budget.*" $text]} $text
    set lock {samples 30 all_locked_ghz 46 locked_at_nominal 21 nominal_ghz 49 path report.txt load budget revision 0123abcd}
    check {[string match "*draws them), with the load budget on I and Q, every sample of cml_div2_2 stays locked up to 46.0 GHz*" [datasheet::lock_text cml_div2_2 $lock]]}
    check {[string match "*(`tclsh benches/div_lock_search.tcl cml_div2_2 49` at revision 0123abcd, whose report `make lock` keeps in report.txt)." [datasheet::lock_text cml_div2_2 $lock]]}
    raises {datasheet::lock_text cml_div2_2 [dict replace $lock load heavy]} "unknown load heavy"
    raises {datasheet::lock_text cml_div2_2 [dict remove $lock load]} "*load*"
}

# the divider pages read the sensitivity runs that make sensitivity keeps
case datasheet_sensitivity_from_the_kept_runs {
    set run [datasheet::sensitivity_run $root div_sensitivity_4]
    set record [keep_sensitivity::read_record $root]
    check {[dict get $run kept] eq "doc/sensitivity/div_sensitivity_4"} [dict get $run kept]
    check {[dict get $run revision] eq [lindex $record 0]} [dict get $run revision]
    check {[dict get $run command] eq "tclsh benches/div_sensitivity.tcl cml_div2_4"} [dict get $run command]
    foreach corner {tt slow} {
        set output [ngspice::slurp [file join $root doc sensitivity div_sensitivity_4 $corner output.txt]]
        check {[regexp -line {^highest_ghz = (\S+)$} $output -> highest]}
        check {[dict get $run figures $corner highest_ghz] == $highest} "$corner $highest"
        check {[lindex [dict get $run curves $corner] 0 0] == 1.0} [dict get $run curves $corner]
    }

    set dir [fresh_dir datasheet_kept]
    file mkdir [file join $dir doc]
    file copy [file join $root doc sensitivity] [file join $dir doc]
    file delete [file join $dir doc sensitivity div_sensitivity_4 slow output.txt]
    raises {datasheet::sensitivity_run $dir div_sensitivity_4} "no file *div_sensitivity_4/slow/output.txt"
}
