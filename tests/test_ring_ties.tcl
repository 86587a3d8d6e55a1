source [file join $root checks ring_ties.tcl]
source [file join $root benches lib ngspice.tcl]
set ring_cases [file join $cases ring_ties]

# cml_ef_2 built by its generator from a copy of the sources with one patch
proc ring_tie_mutant {name patch} {
    set tree [fresh_dir ring_ties_$name]
    file copy [file join $::root magic] [file join $::root template] $tree
    exec patch -d $tree -p1 -s -i [file join $::ring_cases $patch]
    set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    exec env CELL=cml_ef_2 magic -dnull -noconsole -rcfile $rc [file join $tree magic cml_ef.tcl] \
        >& [file join $tree magic.log] < /dev/null
    return [file join $tree build mag cml_ef_2.gds]
}

proc ring_tie_report {report} {
    return [split [string trim [ngspice::slurp $report]] \n]
}

# the template's count against a hand calculation: Magic cuts the psubdiffcont
# strip into 0.16 um contacts at 0.18 um spacing (Cnt.a, Cnt.b), so a 5.4 um strip
# holds floor((5.4 + 0.18) / 0.34) = 16
case ring_ties_count_by_hand {
    set template [source [file join $root template slice.tcl]]
    set length [expr {[dict get $template npn_ring_tie contact below]
        + [dict get $template npn_ring_tie contact above]}]
    check {int(($length + 0.18) / 0.34) == 16}
    check {[ring_ties::least] == 16}
    set rings [ring_ties::count [file join $root build gds cml_ef_2.gds]]
    check {[llength $rings] == 2}
    foreach ring $rings {
        check {[dict get $ring left] == 16 && [dict get $ring right] == 16} $ring
    }
    check {[dict get [lindex $rings 0] x] == 6.0 && [dict get [lindex $rings 1] x] == 15.6}
}

case ring_ties_good_cell_passes {
    set dir [fresh_dir ring_ties_good]
    set report [file join $dir report.txt]
    check {[ring_ties::main $report [list [file join $root build gds cml_ef_2.gds]]] == 0}
    set lines [ring_tie_report $report]
    check {[lindex $lines end] eq "RING TIES PASS: 1 layouts"}
    check {[string match "cml_ef_2: pass, 2 rings, least 16 *" [lindex $lines end-1]]}
}

# the review's mutation: Q1's left tie dropped, which signoff run passed
case ring_ties_one_side_dropped_fails {
    set gds [ring_tie_mutant q1 q1_left_tie_dropped.patch]
    set rings [ring_ties::count $gds]
    check {[dict get [lindex $rings 0] left] == 0 && [dict get [lindex $rings 0] right] == 16}
    check {[dict get [lindex $rings 1] left] == 16 && [dict get [lindex $rings 1] right] == 16}
    set report [file join [file dirname $gds] report.txt]
    check {[ring_ties::main $report [list $gds]] == 1}
    set lines [ring_tie_report $report]
    check {[lindex $lines end] eq "RING TIES FAIL: 1 of 1 layouts"}
    check {[lindex $lines 0] eq "cml_ef_2 npn13G2 at 6.000 21.000: left 0 right 16 short"}
    check {[string match "cml_ef_2: FAIL, 1 of 2 rings, least 0 contacts (left side of the ring at 6.000 21.000)*" \
        [lindex $lines end-1]]}
}

# one contact under the template's count, on the right side of the second ring
case ring_ties_one_contact_short_fails {
    set gds [ring_tie_mutant q2 q2_right_tie_short.patch]
    set rings [ring_ties::count $gds]
    check {[dict get [lindex $rings 1] left] == 16 && [dict get [lindex $rings 1] right] == 15}
    lassign [ring_ties::judge cml_ef_2 $rings 16] lines short
    check {$short == 1}
    check {[string match "*least 15 contacts (right side of the ring at 15.600 21.000)*" [lindex $lines end]]}
    lassign [ring_ties::judge cml_ef_2 $rings 15] lines short
    check {$short == 0}
}

# the least count over sides and rings, unequal in both orders
case ring_ties_least_in_both_orders {
    foreach {a b short least} {
        {x 1.0 y 2.0 left 14 right 17} {x 3.0 y 4.0 left 18 right 15}
        2 "least 14 contacts (left side of the ring at 1.000 2.000)"
        {x 1.0 y 2.0 left 17 right 16} {x 3.0 y 4.0 left 16 right 15}
        1 "least 15 contacts (right side of the ring at 3.000 4.000)"
    } {
        foreach order [list [list $a $b] [list $b $a]] {
            lassign [ring_ties::judge cell $order 16] lines found
            check {$found == $short} $order
            check {[string match "*$least*" [lindex $lines end]]} $order
        }
    }
}

case ring_ties_missing_layout_fails {
    set dir [fresh_dir ring_ties_missing]
    raises {ring_ties::count [file join $dir absent.gds]} "no layout *"
    set report [file join $dir report.txt]
    check {[ring_ties::main $report [list [file join $dir absent.gds]]] == 1}
    check {[lindex [ring_tie_report $report] end] eq "RING TIES FAIL: 1 of 1 layouts"}
    check {[ring_ties::main $report {}] == 1}
    check {[lindex [ring_tie_report $report] end] eq "RING TIES FAIL: no layout given"}
}

case ring_ties_garbled_layout_fails {
    set dir [fresh_dir ring_ties_garbled]
    set gds [write_file [file join $dir garbled.gds] "not a layout"]
    raises {ring_ties::count $gds} "ring_ties failed on *"
}

case ring_ties_layout_without_npn_fails {
    set dir [fresh_dir ring_ties_no_npn]
    exec [layout::python] [file join $ring_cases no_npn.py] $dir
    set gds [file join $dir no_npn.gds]
    check {[ring_ties::count $gds] eq {}}
    set report [file join $dir report.txt]
    check {[ring_ties::main $report [list $gds]] == 1}
    check {[lindex [ring_tie_report $report] end-1] eq "no_npn: FAIL, no npn13G2 ring found"}
}

case ring_ties_garbled_lines_fail {
    raises {ring_ties::parse "rings 1\nring 6.0 21.0 16"} "unparsed ring_ties line: *"
    raises {ring_ties::parse "rings 1\nring 6.0 21.0 16 -1"} "unparsed ring_ties line: *"
    raises {ring_ties::parse "rings 1\nring 6.0 21.0 16 x"} "unparsed ring_ties line: *"
    raises {ring_ties::parse "ring 6.0 21.0 16 16"} "unparsed ring_ties header: *"
    raises {ring_ties::parse "rings 2\nring 6.0 21.0 16 16"} "ring_ties announced 2 rings and gave 1"
    raises {ring_ties::parse ""} "unparsed ring_ties header: *"
    check {[llength [ring_ties::parse "rings 1\nring 6.0 21.0 16 16"]] == 1}
}
