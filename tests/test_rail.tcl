source [file join $root benches rail.tcl]
set rail_cases [file join $cases rail]

proc rail_case {name} {
    file join $::rail_cases $name
}

# 18 mohm per square on a 12 um rail, 11 on 12 um
set rail_resistance {vee 1.5e-3 vcc 0.9166666667e-3}

# a 400 um row of a 100 um bias slice and a 300 um load with two tails
proc rail_plan {} {
    lassign [rail::read_chain [ngspice::slurp [rail_case chain.spice]] rail_chain] instances inputs
    set widths [dict create]
    foreach cell {rail_bias rail_load} {
        dict set widths $cell [rail::lef_width [rail_case $cell.lef] $cell]
    }
    set places {
        rail_bias {vee {50.0 1.0} reference 50.0}
        rail_load {vee {100.0 0.5 200.0 0.5} tails {100.0 200.0}}
    }
    lassign [rail::floorplan $instances $widths $places] slices length
    set ports [dict create schematic [rail::subckt_ports [ngspice::slurp [rail_case schematic.spice]]] \
        netlist [rail::subckt_ports [ngspice::slurp [rail_case cells.spice]]]]
    return [list [rail::plan $slices $length $ports $::rail_resistance] $inputs]
}

proc rail_folder {name} {
    set dir [fresh_dir $name]
    write_file [file join $dir .spiceinit] "set num_threads=1\nset numdgt=10"
    write_file [file join $dir header.spice] ".param vdd=3.3"
    return $dir
}

# kit and template
case rail_kit_sheet_resistance {
    set itf [file join $env(PDK_ROOT) ihp-sg13g2 $rail::itf]
    check {[rail::sheet_resistance $itf TopMetal1] == 0.018}
    check {[rail::sheet_resistance $itf TopMetal2] == 0.011}
}

case rail_sheet_resistance_missing {
    raises {rail::sheet_resistance [rail_case no_topmetal1.itf] TopMetal1} "no CONDUCTOR TopMetal1*"
    raises {rail::sheet_resistance [rail_case no_rpsq.itf] TopMetal1} "no sheet resistance*"
    raises {rail::sheet_resistance [rail_case garbled_rpsq.itf] TopMetal1} "no sheet resistance*"
    raises {rail::sheet_resistance [rail_case none.itf] TopMetal1} "no file*"
    check {[rail::sheet_resistance [rail_case good.itf] TopMetal1] == 0.018}
}

# 18 mohm per square over 12 um, 3700 ppm/K from 27 C
case rail_resistance_by_hand {
    check {abs([rail::ohm_per_um 0.018 12.0 3700e-6 27] - 1.5e-3) < 1e-12}
    check {abs([rail::ohm_per_um 0.018 12.0 3700e-6 85] - 1.5e-3 * 1.2146) < 1e-9}
    set template [source [file join $root template slice.tcl]]
    check {[rail::metal $template vee] eq {TopMetal1 12.0 3700e-6}}
    check {[rail::metal $template vcc] eq {TopMetal2 12.0 3800e-6}}
}

case rail_lef_width {
    check {[rail::lef_width [rail_case rail_load.lef] rail_load] == 300.0}
    check {[rail::lef_width [rail_case rail_load.lef] rail_other] == 12.0}
    raises {rail::lef_width [rail_case cml_none.lef] cml_none} "no file*"
    raises {rail::lef_width [rail_case no_size.lef] rail_load} "no SIZE*"
    raises {rail::lef_width [rail_case rail_bias.lef] rail_load} "no SIZE*"
}

case rail_width_missing {
    lassign [rail::read_chain [ngspice::slurp [rail_case chain.spice]] rail_chain] instances
    raises {rail::floorplan $instances {rail_bias 100.0} {rail_bias {vee centre} rail_load {vee centre}}} \
        "no width for rail_load"
}

# 16 slices of 10 mA on 400 um of rail fed at both ends: the middle sits I R / 8 up,
# 160 mA times 0.6 ohm over 8 is 12 mV
case rail_ladder_sixteen_slices {
    set dir [rail_folder rail_sixteen]
    set points {}
    for {set index 0} {$index < 16} {incr index} {
        lappend points [expr {12.5 + 25.0 * $index}]
    }
    set positions [rail::positions [concat $points 200.0] 400.0]
    set lines [list "* sixteen slices" {*}[rail::ladder_lines vee $positions 1.5e-3 0]]
    set sources {}
    foreach x $points {
        lappend lines "i_$x 0 [rail::node vee $positions $x] 10m"
        lappend sources $x 10e-3
    }
    set middle [rail::node vee $positions 200.0]
    set first [rail::node vee $positions 12.5]
    lappend lines .control op "print v($middle) v($first)" .endc .end
    write_file [file join $dir sixteen.spice] [join $lines \n]
    set log [ngspice::run $dir sixteen.spice]
    set values [ngspice::values $log [list v($middle) v($first)]]
    check {abs([dict get $values v($middle)] - 12.0e-3) < 1e-7}
    check {abs([rail::superposition $sources 400.0 1.5e-3 200.0] - 12.0e-3) < 1e-9}

    # the left end takes half of the 160 mA over the 12.5 um below the first slice: 1.5 mV
    check {abs([dict get $values v($first)] - 1.5e-3) < 1e-8}
}

# one 100 mA sink at 100 um of 400 um: 0.15 ohm in parallel with 0.45 ohm, 11.25 mV;
# the VCC rail sags by the same on 1.5 mohm per um
case rail_ladder_one_current_both_rails {
    set dir [rail_folder rail_one]
    set positions [rail::positions {100.0} 400.0]
    set lines [list "* one sink" {*}[rail::ladder_lines vee $positions 1.5e-3 0] \
        {*}[rail::ladder_lines vcc $positions 1.5e-3 {{vdd}}] \
        ".param vdd=3.3" "i_sink [rail::node vcc $positions 100.0] [rail::node vee $positions 100.0] 100m" \
        .control op "print v(rail_vee_1) v(rail_vcc_1) i(v_vee_left) i(v_vee_right)" .endc .end]
    write_file [file join $dir one.spice] [join $lines \n]
    set values [ngspice::values [ngspice::run $dir one.spice] \
        {v(rail_vee_1) v(rail_vcc_1) i(v_vee_left) i(v_vee_right)}]
    check {abs([dict get $values v(rail_vee_1)] - 11.25e-3) < 1e-8}
    check {abs([dict get $values v(rail_vcc_1)] - (3.3 - 11.25e-3)) < 1e-8}
    check {abs([dict get $values i(v_vee_left)] - 75e-3) < 1e-9}
    check {abs([dict get $values i(v_vee_right)] - 25e-3) < 1e-9}
}

# the whole deck on fixed currents: 2 mA at 50 um, 5 mA at 200 and 300 um of 400 um
#   reference  r (2 * 50 * 350 + 5 * 50 * 200 + 5 * 50 * 100) / 400 = r 275 mA um = 0.4125 mV
#   tail 200   r (2 * 50 * 200 + 5 * 200 * 200 + 5 * 200 * 100) / 400 = r 800 mA um = 1.2 mV
#   tail 300   r (2 * 50 * 100 + 5 * 200 * 100 + 5 * 300 * 100) / 400 = r 650 mA um = 0.975 mV
case rail_deck_fixed_currents {
    set dir [rail_folder rail_deck]
    lassign [rail_plan] plan inputs
    check {[dict get $plan length] == 400.0}
    check {[dict get $plan reference] == 50.0}
    check {[lsort $inputs] eq {a a_n}}
    lassign [rail::deck $plan load {A {vdd} A_N {vdd - 0.3}} \
        [file join $dir header.spice] [rail_case cells.spice]] text names
    write_file [file join $dir deck.spice] $text
    set log [ngspice::run $dir deck.spice]
    write_file [file join $dir deck.out] $log
    set result [rail::result $plan [ngspice::values $log $names]]

    check {abs([dict get $result reference_mv] - 0.4125) < 1e-5}
    lassign [dict get $result rows] first second
    check {[dict get $first x] == 200.0 && [dict get $second x] == 300.0}
    check {abs([dict get $first vee_mv] - 1.2) < 1e-5}
    check {abs([dict get $second vee_mv] - 0.975) < 1e-5}
    check {abs([dict get $first offset_mv] - 0.7875) < 1e-5}
    check {abs([dict get $second offset_mv] - 0.5625) < 1e-5}
    check {abs([dict get $result total] - 12e-3) < 1e-8}
    check {abs([dict get $result values i_vcc_xload] - 10e-3) < 1e-8}
}

case rail_output_garbled {
    lassign [rail_plan] plan
    lassign [rail::deck $plan load {A {vdd} A_N {vdd - 0.3}} header.spice cells.spice] text names
    set good [rail::result $plan [ngspice::values [ngspice::slurp [rail_case good.out]] $names]]
    check {abs([dict get [lindex [dict get $good rows] 1] offset_mv] - 0.5625) < 1e-5}
    raises {rail::result $plan [ngspice::values [ngspice::slurp [rail_case garbled.out]] $names]} \
        "garbled value: v_tail_2*"
    raises {rail::result $plan [ngspice::values [ngspice::slurp [rail_case truncated.out]] $names]} \
        "missing value: v_tail_2"
    raises {ngspice::check_log [ngspice::slurp [rail_case error.out]]} "*unknown subckt*"
}

# a ladder that disagrees with its own currents, as from a reversed source
case rail_ladder_against_superposition {
    lassign [rail_plan] plan
    set values {i_vee_xbias 2e-3 i_vcc_xbias 2e-3 i_vee_xload 10e-3 i_vcc_xload 10e-3
        v_reference 0.4125e-3 v_tail_1 1.2e-3 v_tail_2 0.975e-3}
    check {abs([dict get [rail::result $plan $values] total] - 12e-3) < 1e-12}
    dict set values v_tail_1 -1.2e-3
    raises {rail::result $plan $values} "ladder gives*"
    dict set values v_tail_1 2.4e-3
    raises {rail::result $plan $values} "ladder gives*"
}

# picks
case rail_largest_state_both_orders {
    set low {total 19.5e-3}
    set high {total 19.6e-3}
    check {[rail::largest_state [list clock_high $high clock_low $low]] eq "clock_high"}
    check {[rail::largest_state [list clock_low $low clock_high $high]] eq "clock_high"}
    raises {rail::largest_state {}} "no states*"
}

case rail_worst_tail_both_orders {
    set near {x 90.0 offset_mv 0.34}
    set far {x 219.6 offset_mv 0.39}
    check {[dict get [rail::worst [list $near $far]] x] == 219.6}
    check {[dict get [rail::worst [list $far $near]] x] == 219.6}
    raises {rail::worst {}} "no tails"
}

# the 58 GHz front: its worst tail is not the one farthest from the reference
case rail_front58_picks_both_orders {
    set slave {slice xdiv1 x 159.6 offset_mv 0.52}
    set last {slice xdiv2 x 250.8 offset_mv 0.47}
    check {[dict get [rail::worst [list $slave $last]] x] == 159.6}
    check {[dict get [rail::worst [list $last $slave]] x] == 159.6}

    set tails {{xdiv1 80.4} {xdiv2 250.8} {xdiv1 15.0}}
    check {[rail::farthest $tails 34.8] eq {xdiv2 250.8}}
    check {[rail::farthest [lreverse $tails] 34.8] eq {xdiv2 250.8}}
    check {[rail::farthest {{xdiv1 0.0} {xdiv1 80.4}} 60.0] eq {xdiv1 0.0}}
    check {[rail::farthest {{xdiv1 80.4} {xdiv1 0.0}} 60.0] eq {xdiv1 0.0}}
    raises {rail::farthest {} 34.8} "no tails"
}

# tails of the drive 4 divider from the generator's numbers: x0 + direction (3.6 + 7.2 k),
# k1 and k0 of the master at x0 = 4.8, then of the slave at x0 = 91.2 mirrored
case rail_drive4_divider_tails {
    set place [dict get $rail::places cml_div2_4]
    set expected {15.6 8.4 80.4 87.6}
    check {[llength [dict get $place tails]] == 4}
    foreach x [dict get $place tails] hand $expected {
        check {abs($x - $hand) < 1e-9} "tail at $x, by hand $hand"
    }
    foreach {x share} [dict get $place vee] hand $expected {
        check {abs($x - $hand) < 1e-9 && $share == 0.25} "VEE point $x $share"
    }
    check {[dict get $rail::places cml_div2_2] eq {vee {27.6 0.5 63.6 0.5} tails {27.6 63.6}}}
}

# the 58 GHz front as its schematic orders it, with one cell left out of the places
case rail_front58_missing_place {
    lassign [rail::read_chain [ngspice::slurp [file join $root build xschem front58.spice]] front58] instances
    check {[lmap instance $instances {lindex $instance 2}] eq {cml_bias_2 cml_ef_4 cml_div2_4 cml_ef_2 cml_div2_2}}
    set widths [dict create]
    foreach instance $instances {
        set cell [lindex $instance 2]
        dict set widths $cell [rail::lef_width [file join $root lef $cell.lef] $cell]
    }
    lassign [rail::floorplan $instances $widths $rail::places] slices length
    check {abs($length - [rail::lef_width [file join $root lef front58.lef] front58]) < 1e-9}
    foreach cell {cml_div2_4 cml_ef_4} {
        set places [dict remove $rail::places $cell]
        raises {rail::floorplan $instances $widths $places} "no rail points for $cell"
    }
}

case rail_points_inside_slice {
    lassign [rail::read_chain [ngspice::slurp [rail_case chain.spice]] rail_chain] instances
    raises {rail::floorplan $instances {rail_bias 100.0 rail_load 300.0} \
        {rail_bias {vee {120.0 1.0} reference 50.0} rail_load {vee centre}}} "*outside*"
    raises {rail::floorplan $instances {rail_bias 100.0 rail_load 300.0} \
        {rail_bias {vee {50.0 1.0} reference 50.0} rail_load {vee {100.0 0.5 200.0 0.4}}}} "*add up*"
}

# The rows on their schematic netlists at tt, 3.465 V: each tail's offset from the
# slice currents that the bench writes, lumped where the bench lumps them. The
# central chain is 228 um long. The 58 GHz front is 259.2 um: cml_bias_2 40.8 um,
# cml_ef_4 31.2 um at 40.8, cml_div2_4 93.6 um at 72.0 with its tails at
# 72.0 + 4.8 + 10.8 and + 3.6, 72.0 + 91.2 - 10.8 and - 3.6, cml_ef_2 21.6 um at
# 165.6, and cml_div2_2 at 187.2 with its tails at 27.6 and 63.6 um into it.
proc rail_hand_offsets {currents length sources tails} {
    set r [expr {0.018 / 12.0 * (1.0 + 3700e-6 * (25.0 - 27.0))}]
    set lumped {}
    foreach {x slice share} $sources {
        lappend lumped $x [expr {$share * [dict get $currents $slice]}]
    }
    set lift {}
    foreach x [list 34.8 {*}$tails] {
        set sum 0.0
        foreach {s i} $lumped {
            set sum [expr {$sum + $i * ($x < $s ? $x * ($length - $s) : $s * ($length - $x)) / $length}]
        }
        lappend lift [expr {$r * $sum * 1e3}]
    }
    return [lmap value [lrange $lift 1 end] {expr {abs($value - [lindex $lift 0])}}]
}

case rail_rows_against_hand {
    set dir [fresh_dir rail_rows]
    set header [tt_header $dir]
    set text ""
    foreach cell {cml_bias_2 cml_ef_2 cml_latch_2 cml_div2_2 cml_ef_4 cml_latch_4 cml_div2_4} {
        append text [ngspice::slurp [file join $root build xschem $cell.spice]] \n
    }
    set netlist [write_file [file join $dir cells.spice] $text]
    set ::env(SIGNOFF_TEMP) 25
    lassign [run_bench rail.tcl $dir $header $netlist] status output errors
    unset ::env(SIGNOFF_TEMP)
    check {$status == 0} $errors

    set printed {}
    foreach line [split $output \n] {
        if {[regexp {^vee_offset_mv = (\S+)$} $line -> value]} {
            lappend printed $value
        }
    }
    # central chain 4 tails, front58 6 tails, each in two states
    check {[llength $printed] == 20} $output
    check {[llength [split [string trim $output] \n]] == 20} $output

    # slice currents of each row and state, in the order that the bench prints them
    set channel [open [file join $dir rail.csv] r]
    set currents {}
    foreach line [lrange [split [string trim [read $channel]] \n] 1 end] {
        set fields [split $line ,]
        if {[lindex $fields 2] eq "slice"} {
            lassign $fields row state kind slice cell x vee
            dict set currents $row $state $slice [expr {$vee * 1e-3}]
        }
    }
    close $channel
    check {[dict keys $currents] eq {central_chain front58}}

    set rows {
        central_chain {
            length 228.0
            sources {34.8 xbias 1.0 51.6 xef1 1.0 90.0 xdiv1 0.5 126.0 xdiv1 0.5 145.2 xef2 1.0
                183.6 xdiv2 0.5 219.6 xdiv2 0.5}
            tails {90.0 126.0 183.6 219.6}
        }
        front58 {
            length 259.2
            sources {34.8 xbias 1.0 56.4 xef1 1.0 87.6 xdiv1 0.25 80.4 xdiv1 0.25 152.4 xdiv1 0.25
                159.6 xdiv1 0.25 176.4 xef2 1.0 214.8 xdiv2 0.5 250.8 xdiv2 0.5}
            tails {87.6 80.4 152.4 159.6 214.8 250.8}
        }
    }
    set index 0
    dict for {row hand} $rows {
        check {[dict keys [dict get $currents $row]] eq {clock_high clock_low}}
        dict for {state current} [dict get $currents $row] {
            set offsets [rail_hand_offsets $current [dict get $hand length] [dict get $hand sources] \
                [dict get $hand tails]]
            foreach offset $offsets x [dict get $hand tails] {
                set value [lindex $printed $index]
                incr index
                check {abs($value - $offset) < 0.005 * $offset + 1e-4} "$row $state at $x: printed $value, hand $offset"
            }
        }
    }
}
