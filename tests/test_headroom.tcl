source [file join $root benches headroom.tcl]
set headroom_cases [file join $cases headroom]
set probe_names {vce_xq2 vbc_xq2 vce_xq1 vbc_xq1}
set spec_limits {vce_max 1.6 vbc_max 5.1}

proc fixture {name} {
    ngspice::slurp [file join $::headroom_cases $name]
}

# every cell that benches/headroom_states.tcl gives a state
set state_cells [dict keys [headroom::load_states [file join $root benches headroom_states.tcl]]]

proc extracted_cells {dir {extra ""}} {
    set text ""
    foreach cell $::state_cells {
        append text [ngspice::slurp [file join $::root build extracted $cell.spice]] \n
    }
    write_file [file join $dir cells.spice] $text$extra
}

# log parsing
case parse_good_log {
    ngspice::check_log [fixture good.out]
    set values [ngspice::values [fixture good.out] $probe_names]
    check {[dict get $values vce_xq2] == 1.2212946920}
    check {[dict get $values vbc_xq2] == 0.3}
    check {[dict get $values vce_xq1] == 0.93631305928}
    check {[dict get $values vbc_xq1] == 0}
}

case parse_missing_value {
    raises {ngspice::values [fixture missing.out] $probe_names} "missing value*"
}

case parse_garbled_value {
    raises {ngspice::values [fixture garbled.out] $probe_names} "garbled value: vce_xq2*"
}

case parse_truncated_log {
    raises {ngspice::values [fixture truncated.out] $probe_names} "garbled value: vce_xq1*"
}

case parse_nan_value {
    raises {ngspice::values "vce_xq1 = nan" vce_xq1} "garbled*"
}

case log_error_line {
    raises {ngspice::check_log [fixture error.out]} "*unknown subckt*"
}

case log_vector_not_available {
    raises {ngspice::check_log [fixture notavailable.out]} "*not available*"
}

# largest pick
case largest_vce_both_orders {
    set first {vce 1.21 vbc 0.55}
    set second {vce 1.42 vbc 0.30}
    check {[headroom::largest [list $first $second] vce] == 1.42}
    check {[headroom::largest [list $second $first] vce] == 1.42}
}

case largest_vbc_both_orders {
    set first {vce 1.21 vbc 0.55}
    set second {vce 1.42 vbc 0.30}
    check {[headroom::largest [list $first $second] vbc] == 0.55}
    check {[headroom::largest [list $second $first] vbc] == 0.55}
}

case largest_without_rows {
    raises {headroom::largest {} vce} "no npn13g2*"
}

# limits
case vce_just_past_limit {
    check {[headroom::verdict 1.601 0.3 $spec_limits] eq "over"}
    check {[headroom::verdict 1.599 0.3 $spec_limits] eq "ok"}
}

case vbc_just_past_limit {
    check {[headroom::verdict 1.2 5.101 $spec_limits] eq "over"}
    check {[headroom::verdict 1.2 5.099 $spec_limits] eq "ok"}
}

case model_limits_from_kit {
    set path [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models sg13g2_hbt_mod.lib]
    set limits [headroom::model_limits [ngspice::slurp $path]]
    check {[dict get $limits vce_max] == 1.6}
    check {[dict get $limits vbc_max] == 5.1}
}

case model_limits_missing_fail {
    set text ".subckt npn13G2 c b e bn\n.model npn13G2_NX_vbic npn\n+ level = 9\n.ends npn13G2"
    raises {headroom::model_limits $text} "*no vce_max*"
    raises {headroom::model_limits ".subckt other a b\n.ends"} "*no .subckt*"
}

# netlist and states
case netlist_devices_and_nets {
    set cells [headroom::read_netlist [fixture cells.spice]]
    check {[lsort [dict keys $cells]] eq {cml_bias_2 cml_ef_2 cml_latch_2}}
    check {[llength [dict get $cells cml_bias_2 devices]] == 4}
    set probes [dict create]
    foreach cell {cml_bias_2 cml_ef_2} {
        foreach {name vce vbc} [headroom::probes $cells $cell] {
            dict set probes $cell.$name [list $vce $vbc]
        }
    }
    check {[dict get $probes cml_bias_2.xq3] eq {{v(xdut.hc) - v(vb)} {v(xdut.hc) - v(xdut.s)}}}
    check {[dict get $probes cml_ef_2.xq2] eq {{v(vcc) - v(y_n)} {v(vcc) - v(a_n)}}}
}

case netlist_unparsed_device_line {
    set text ".subckt cell C B E VEE\nXQ1 C B E npn13g2 nx=1\n.ends"
    raises {headroom::read_netlist $text} "unparsed npn13g2 line*"
}

# the states of the cells in the fixture netlist only
proc fixture_states {cells} {
    set states [headroom::load_states [file join $::root benches headroom_states.tcl]]
    return [dict filter $states script {cell drive} {dict exists $cells $cell}]
}

case cell_without_state {
    set cells [headroom::read_netlist [fixture cells.spice]]
    set states [fixture_states $cells]
    headroom::check_states $cells $states
    dict unset states cml_bias_2
    raises {headroom::check_states $cells $states} "cell cml_bias_2 has no headroom state"
}

case state_cell_not_in_netlist {
    set cells [headroom::read_netlist [fixture cells.spice]]
    set states [fixture_states $cells]
    dict set states cml_spare_2 {idle {VCC {v {vdd}}}}
    raises {headroom::check_states $cells $states} "*cml_spare_2, which is not in the netlist"
}

case state_missing_port {
    set cells [headroom::read_netlist [fixture cells.spice]]
    set states [fixture_states $cells]
    dict unset states cml_ef_2 a_high Y_N
    raises {headroom::check_states $cells $states} "cml_ef_2 a_high drives*"
}

# real ngspice
case ngspice_error_fails_run {
    set dir [fresh_dir ngspice_error]
    ngspice::spiceinit $dir [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    write_file [file join $dir deck.spice] "* unknown cell\nxdut a b cml_none\n.control\nop\n.endc\n.end"
    raises {ngspice::run $dir deck.spice} "ngspice exited 1*unknown subckt*"
}

case bench_prints_two_figures {
    set dir [fresh_dir bench_tt]
    lassign [run_bench headroom.tcl $dir [tt_header $dir] [extracted_cells $dir]] status output
    check {$status == 0} $output
    set figures [regexp -all -inline -line {^\S+ = \S+$} $output]
    check {[llength $figures] == 2} $output
    check {[regexp {^vce_max_v = [0-9.]+\nvbc_max_v = [0-9.]+$} $output]} $output
    set rows [split [string trim [ngspice::slurp [file join $dir headroom.csv]]] \n]
    # header, then devices times states: cml_ef_2 2 * 2, cml_bias_2 4 * 1, cml_latch_2 7 * 3,
    # cml_div2_2 14 * 2, central_chain 36 * 2, cml_ef_4 4 * 2, cml_latch_4 14 * 3,
    # cml_div2_4 28 * 2, and front58 (4 + 4 + 28 + 2 + 14) * 2
    check {[llength $rows] == 340}

    # devices times states of each cell
    set counted [dict create]
    foreach row [lrange $rows 1 end] {
        dict incr counted [lindex [split $row ,] 0]
    }
    set expected {cml_ef_2 4 cml_bias_2 4 cml_latch_2 21 cml_div2_2 28 central_chain 72
        cml_ef_4 8 cml_latch_4 42 cml_div2_4 56 front58 104}
    check {[lsort -stride 2 $counted] eq [lsort -stride 2 $expected]} $counted
}

case bench_fails_on_cell_without_state {
    set dir [fresh_dir bench_spare]
    set spare ".subckt cml_spare_2 VCC VEE\nXQ1 VCC VCC VEE VEE npn13g2 nx=1\n.ends cml_spare_2"
    lassign [run_bench headroom.tcl $dir [tt_header $dir] [extracted_cells $dir $spare]] status output
    check {$status != 0}
    check {[string match "*cml_spare_2 has no headroom state*" [ngspice::slurp [file join $dir stderr.txt]]]}
}

# Hand value: VBE of npn13G2 at 2 mA, tt, 25 C is 0.915 V. The sink rppd
# w=3.2 l=13.3 is 260 ohm/sq * 13.3/3.2 = 1080 ohm plus about 11 ohm per end,
# so 1100 ohm; with its input at vdd - 0.3 the follower sinks
# (3.465 - 0.3 - 0.915) / 1100 = 2.05 mA and VCE = VBE + 0.3 = 1.215 V.
# Each of the four followers of cml_ef_4 has a sink of its own, so the same holds.
case ef_vce_hand_check {
    set dir [fresh_dir hand_check]
    set header [tt_header $dir]
    set netlist [extracted_cells $dir]
    ngspice::setup $dir $header
    set states [headroom::load_states [file join $root benches headroom_states.tcl]]
    set rows [headroom::simulate $dir $header $netlist $states $spec_limits]
    foreach cell {cml_ef_2 cml_ef_4} {
        set ef_rows [lmap row $rows {
            if {[dict get $row cell] ne $cell} continue
            set row
        }]
        set vce [headroom::largest $ef_rows vce]
        check {abs($vce - (0.915 + 0.3)) < 0.05} "$cell simulated $vce"
    }
}

# the kit's models come from the corner header's cornerHBT.lib line
case kit_models_from_header {
    set dir [fresh_dir kit_models]
    set header [tt_header $dir]
    check {[ngspice::kit_models [ngspice::slurp $header]] eq [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]}
    ngspice::setup $dir $header
    check {[string match "*osdi *.osdi*" [ngspice::slurp [file join $dir .spiceinit]]]}
    raises {ngspice::kit_models ".lib /x/cornerMOSlv.lib mos_tt"} "header has no cornerHBT.lib line"
    raises {ngspice::setup $dir [file join $dir absent.spice]} "no file *"
    set other [write_file [file join $dir other.spice] ".lib /nokit/models/cornerHBT.lib hbt_typ"]
    raises {ngspice::setup $dir $other} "no osdi models in *"
}
