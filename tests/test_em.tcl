source [file join $root benches em.tcl]
set em_cases [file join $cases em]

# every cell that benches/headroom_states.tcl gives a state
set state_cells [dict keys [headroom::load_states [file join $root benches headroom_states.tcl]]]

proc em_cells {dir {edit {}}} {
    set text ""
    foreach cell $::state_cells {
        append text [ngspice::slurp [file join $::root build extracted $cell.spice]] \n
    }
    write_file [file join $dir cells.spice] [string map $edit $text]
}

# synthetic rppd cells, written as GDS at test time
set em_gds [fresh_dir em_gds]
case em_case_layouts {
    exec [layout::python] [file join $em_cases rppd_cells.py] $em_gds
    check {[file exists [file join $em_gds good.gds]]}
}

# limits
case em_body_just_past_limit {
    set over [em::ratio 0.601 0.5 4 4]
    set under [em::ratio 0.599 0.5 4 4]
    check {[dict get $over body_limit] == 0.6}
    check {[dict get $over ratio] > 1 && [dict get $under ratio] < 1}
    check {abs([dict get $over ratio] - 0.601 / 0.6) < 1e-9}
}

case em_contacts_just_past_limit {
    set over [em::ratio 2.701 3.2 9 8]
    set under [em::ratio 2.699 3.2 9 8]
    check {abs([dict get $over contact_limit] - 2.7) < 1e-9}
    check {[dict get $over ratio] > 1 && [dict get $under ratio] < 1}
}

case em_vias_just_past_limit {
    set over [em::ratio 2.801 3.2 12 7]
    set under [em::ratio 2.799 3.2 12 7]
    check {abs([dict get $over via_limit] - 2.8) < 1e-9}
    check {[dict get $over ratio] > 1 && [dict get $under ratio] < 1}
}

# largest current over states
case em_largest_both_orders {
    set low {cell cml_ef_2 resistor x0 state a_high w 3.2 l 13.3 current 2.05e-3}
    set high {cell cml_ef_2 resistor x0 state a_n_high w 3.2 l 13.3 current 2.30e-3}
    set other {cell cml_ef_2 resistor x1 state a_high w 3.2 l 13.3 current 2.10e-3}
    foreach rows [list [list $low $high $other] [list $high $other $low]] {
        set picked [dict create]
        foreach row [em::largest $rows] {
            dict set picked [dict get $row resistor] $row
        }
        check {[dict size $picked] == 2}
        check {[dict get $picked x0 current] == 2.30e-3}
        check {[dict get $picked x0 state] eq "a_n_high"}
        check {[dict get $picked x1 current] == 2.10e-3}
    }
}

# layout counts
case em_layout_rows_and_weaker_end {
    set rppd [em::read_layout [file join $em_gds good.gds]]
    set found [em::match $rppd 3.2 13.3]
    check {[dict get $found name] eq "rppd_TWOROWS"}
    check {[dict get $found contacts] == 18}
    check {[dict get $found vias] == 5}
}

case em_layout_shared_size_weaker_cell {
    set rppd [em::read_layout [file join $em_gds good.gds]]
    set found [em::match $rppd 0.85 9.8]
    check {[dict get $found contacts] == 1}
    check {[dict get $found vias] == 2}
    check {[llength [dict get $found name]] == 2}
}

case em_layout_along_x {
    set found [em::match [em::read_layout [file join $em_gds good.gds]] 0.5 2.0]
    check {[dict get $found name] eq "rppd_ACROSS"}
    check {[dict get $found contacts] == 1 && [dict get $found vias] == 1}
}

case em_layout_built_sink {
    set found [em::match [em::read_layout [file join $root build gds cml_ef_2.gds]] 3.2 13.3]
    check {[dict get $found contacts] == 9 && [dict get $found vias] == 7}
}

case em_end_without_via {
    set rppd [em::read_layout [file join $em_gds novia.gds]]
    raises {em::match $rppd 1.5 8.4} "rppd_NOVIA has an end without vias"
}

case em_body_without_salblock {
    raises {em::read_layout [file join $em_gds nosalblock.gds]} "*SalBlock is not one rectangle*"
}

case em_missing_gds {
    raises {em::read_layout [file join $em_gds cml_none.gds]} "no layout *cml_none.gds"
}

case em_garbled_gds {
    set path [write_file [file join $em_gds garbled.gds] "not a stream file"]
    raises {em::read_layout $path} "rppd_ends failed*"
}

case em_no_matching_cell {
    set rppd [em::read_layout [file join $em_gds good.gds]]
    raises {em::match $rppd 3.2 13.4} "no rppd cell with w = 3.2 and l = 13.4"
    raises {em::match $rppd 3.3 13.3} "no rppd cell with w = 3.3 and l = 13.3"
}

# netlist
case em_sizes {
    check {[em::microns 13.3u] == 13.3}
    check {abs([em::microns 1.33e-05] - 13.3) < 1e-9}
    raises {em::microns 13.3um} "unparsed size*"
    raises {em::microns -1u} "unparsed size*"
}

case em_garbled_netlist_lines {
    set head ".subckt cell A B VEE\n"
    raises {em::read_resistors "${head}X0 A B rppd l=2u w=0.5u\n.ends"} "unparsed rppd line*"
    raises {em::read_resistors "${head}X0 A B VEE rppd l=2u w=half\n.ends"} "unparsed size: half"
    raises {em::read_resistors "${head}X0 A B VEE rppd l=2u\n.ends"} "cell x0 has no w"
    raises {em::read_resistors "${head}X0 A B VEE rppd l=2u w\n.ends"} "unparsed rppd parameter*"
    raises {em::read_resistors "${head}X0 A B VEE rsil l=2u w=0.5u\n.ends"} "no current limit for rsil*"
}

case em_series_sources {
    set text ".subckt cell A B VEE\nX0 A B VEE rppd l=2u w=0.5u\nXQ1 B A VEE VEE npn13g2 nx=1\n.ends cell"
    set probed [split [em::probe_netlist $text] \n]
    check {[lindex $probed 1] eq "vem_x0 A em_x0 0"}
    check {[lindex $probed 2] eq "X0 em_x0 B VEE rppd l=2u w=0.5u"}
    check {[lindex $probed 3] eq "XQ1 B A VEE VEE npn13g2 nx=1"}
    raises {em::probe_netlist [string map {B em_x0} $text]} "cell already uses the name em_x0"
}

# whole bench on the extracted cells
case em_bench_prints_every_resistor {
    set dir [fresh_dir em_bench]
    lassign [run_bench em.tcl $dir [tt_header $dir] [em_cells $dir]] status output errors
    check {$status == 0} $errors
    set figures [regexp -all -inline -line {^em_ratio = [0-9.]+$} $output]
    # cml_ef_2 2, cml_bias_2 9, cml_latch_2 3, cml_div2_2 6, central_chain 9 + 2 * 2 + 2 * 6,
    # cml_ef_4 4, cml_latch_4 6, cml_div2_4 12, front58 9 + 4 + 12 + 2 + 6
    check {[llength $figures] == 100} $output
    check {[llength [split [string trim $output] \n]] == 100} $output
    set rows [split [string trim [ngspice::slurp [file join $dir em.csv]]] \n]
    check {[llength $rows] == 101}

    # resistors of each cell
    set counted [dict create]
    foreach row [lrange $rows 1 end] {
        dict incr counted [lindex [split $row ,] 0]
    }
    set expected {cml_ef_2 2 cml_bias_2 9 cml_latch_2 3 cml_div2_2 6 central_chain 25
        cml_ef_4 4 cml_latch_4 6 cml_div2_4 12 front58 33}
    check {[lsort -stride 2 $counted] eq [lsort -stride 2 $expected]} $counted
}

case em_bench_resistor_without_cell {
    set dir [fresh_dir em_nomatch]
    set netlist [em_cells $dir {l=13.3u l=13.4u}]
    lassign [run_bench em.tcl $dir [tt_header $dir] $netlist] status output errors
    check {$status != 0}
    check {[string match "*no rppd cell with w = 3.2 and l = 13.4*" $errors]} $errors
}

case em_bench_missing_gds {
    set dir [fresh_dir em_nogds]
    set header [tt_header $dir]
    ngspice::setup $dir $header
    set states [headroom::load_states [file join $root benches headroom_states.tcl]]
    set rows [em::simulate $dir $header [em_cells $dir] $states]
    raises {em::judge $rows [fresh_dir em_empty]} "no layout *cml_ef_2.gds"
}

# Hand value: the sink rppd w=3.2 l=13.3 is 260 ohm/sq * 13.3/3.2 = 1080 ohm
# plus about 11 ohm per end, so 1100 ohm. With its input at vdd - 0.3 and
# VBE 0.915 V at 2 mA it carries (3.465 - 0.3 - 0.915) / 1100 = 2.05 mA; with
# its input at vdd and VBE 0.925 V at 2.3 mA, (3.465 - 0.925) / 1100 = 2.31 mA.
# Its ends hold 9 contacts (2.7 mA) and 7 Via1 (2.8 mA), so em_ratio = 2.31 / 2.7.
case em_sink_hand_check {
    set dir [fresh_dir em_hand_check]
    set header [tt_header $dir]
    ngspice::setup $dir $header
    set states [headroom::load_states [file join $root benches headroom_states.tcl]]
    set rows [em::simulate $dir $header [em_cells $dir] $states]
    foreach row $rows {
        if {[dict get $row cell] eq "cml_ef_2" && [dict get $row resistor] eq "x0"} {
            dict set sink [dict get $row state] [dict get $row current]
        }
    }
    set low [dict get $sink a_high]
    set high [dict get $sink a_n_high]
    check {abs($low / 2.05e-3 - 1) < 0.03} "simulated $low"
    check {abs($high / 2.31e-3 - 1) < 0.03} "simulated $high"

    foreach row [em::judge $rows [file join $root build gds]] {
        if {[dict get $row cell] eq "cml_ef_2" && [dict get $row resistor] eq "x0"} {
            set ratio [dict get $row ratio]
        }
    }
    check {abs($ratio / (2.31 / 2.7) - 1) < 0.03} "em_ratio $ratio"

    # Drive 4 against drive 2 in the same run: every sink of cml_ef_4 and every load
    # of cml_latch_4 carries what the one drive 2 device beside it carries in
    # cml_ef_2 and cml_latch_2, on the same rppd, so its em_ratio is the same.
    set largest [dict create]
    foreach row [em::judge $rows [file join $root build gds]] {
        dict set largest [dict get $row cell] [dict get $row resistor] $row
    }
    foreach {cell drive2 w l count} {cml_ef_4 cml_ef_2 3.2 13.3 4 cml_latch_4 cml_latch_2 3.4 1.72 4} {
        set reference ""
        dict for {name row} [dict get $largest $drive2] {
            if {[dict get $row w] == $w && [dict get $row l] == $l} {
                set reference $row
            }
        }
        check {$reference ne ""} "$drive2 has no $w by $l resistor"
        set matched 0
        dict for {name row} [dict get $largest $cell] {
            if {[dict get $row w] == $w && [dict get $row l] == $l} {
                incr matched
                set current [dict get $row current]
                check {abs($current / [dict get $reference current] - 1) < 0.02} \
                    "$cell $name carries $current, $drive2 [dict get $reference current]"
                check {abs([dict get $row ratio] / [dict get $reference ratio] - 1) < 0.02} \
                    "$cell $name em_ratio [dict get $row ratio]"
            }
        }
        check {$matched == $count} "$cell has $matched resistors of $w by $l"
    }
}
