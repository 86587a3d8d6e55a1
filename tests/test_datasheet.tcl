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
