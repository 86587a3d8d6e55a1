source [file join $root benches div_sensitivity.tcl]
source [file join $root benches plot_sensitivity.tcl]
source [file join $root char config.tcl]
set sensitivity_cases [file join $cases sensitivity]

# the amplitudes that the halvings can reach, 7/64 of an octave apart
proc sensitivity_grid_mv {index} {
    expr {4.0 * 2.0 ** (7.0 * $index / 64)}
}

proc sensitivity_above {threshold value} {
    lappend ::sensitivity_asked $value
    expr {$value >= $threshold}
}

proc sensitivity_below {threshold value} {
    lappend ::sensitivity_asked $value
    expr {$value <= $threshold}
}

proc sensitivity_close {a b} {
    expr {abs($a - $b) <= 1e-9 * abs($b)}
}

# amplitude search
case sensitivity_threshold_just_below_a_grid_value {
    set ::sensitivity_asked {}
    set found [sensitivity::least [list sensitivity_above [expr {[sensitivity_grid_mv 30] * (1 - 1e-6)}]]]
    check {[dict get $found bound] eq "found"} $found
    check {[sensitivity_close [dict get $found least] [sensitivity_grid_mv 30]]} $found
    check {[llength $::sensitivity_asked] == 7 && [lindex $::sensitivity_asked 0] == 512.0} $::sensitivity_asked
}

case sensitivity_threshold_just_above_a_grid_value {
    set ::sensitivity_asked {}
    set found [sensitivity::least [list sensitivity_above [expr {[sensitivity_grid_mv 30] * (1 + 1e-6)}]]]
    check {[dict get $found bound] eq "found"} $found
    check {[sensitivity_close [dict get $found least] [sensitivity_grid_mv 31]]} $found
    check {[llength $::sensitivity_asked] == 7} $::sensitivity_asked
}

case sensitivity_threshold_near_the_ends {
    # 512 mV itself is the highest figure, 4.31 mV the lowest found one
    set found [sensitivity::least [list sensitivity_above 512.0]]
    check {[dict get $found bound] eq "found" && [dict get $found least] == 512.0} $found
    set ::sensitivity_asked {}
    set found [sensitivity::least [list sensitivity_above 4.1]]
    check {[dict get $found bound] eq "found" && [sensitivity_close [dict get $found least] [sensitivity_grid_mv 1]]} $found
    check {[llength $::sensitivity_asked] == 8 && [lindex $::sensitivity_asked end] == 4.0} $::sensitivity_asked
}

case sensitivity_never_locks {
    set ::sensitivity_asked {}
    set found [sensitivity::least [list sensitivity_above 512.5]]
    check {[dict get $found bound] eq "none" && [dict get $found least] eq ""} $found
    check {$::sensitivity_asked eq {512.0}} $::sensitivity_asked
}

case sensitivity_always_locks {
    set ::sensitivity_asked {}
    set found [sensitivity::least [list sensitivity_above 0]]
    check {[dict get $found bound] eq "at_most" && [dict get $found least] == 4.0} $found
    check {[llength $::sensitivity_asked] == 8 && [lindex $::sensitivity_asked end] == 4.0} $::sensitivity_asked
    check {[llength [dict get $found points]] == 16}
}

# grid end and brackets
case sensitivity_grid_frequencies {
    check {[sensitivity::grid_ghz 0] == 1.0 && [sensitivity::grid_ghz 2] == 2.0}
    check {[sensitivity_close [sensitivity::grid_ghz 3] 2.8284271247461903]}
}

case sensitivity_holds_just_past_the_drive {
    check {[sensitivity::holds {2 250.0 found}]}
    check {![sensitivity::holds {2 250.01 found}]}
    check {[sensitivity::holds {2 4.0 at_most}]}
    check {![sensitivity::holds {2 {} none}]}
    raises {sensitivity::holds {2 100 maybe}} "unknown bound maybe at 2 GHz"
}

case sensitivity_grid_end_and_brackets {
    set curve {{1.0 407.8 found} {1.4142 258.8 found} {2.0 206.1 found} {2.8284 152.2 found}
        {32.0 15.3 found} {45.2548 239.9 found} {64.0 {} none}}
    check {[sensitivity::grid_end $curve] == 6}
    check {[sensitivity::brackets $curve] eq {{lower 2.0 1.4142} {upper 45.2548 64.0}}} [sensitivity::brackets $curve]

    # the end rule taken just past the drive on either side
    set curve {{1.0 300 found} {1.4142 250.0 found} {2.0 250.01 found} {2.8284 100 found}}
    check {[sensitivity::grid_end $curve] == 2}
    check {[sensitivity::brackets $curve] eq {{lower 1.4142 1.0} {upper 1.4142 2.0}}} [sensitivity::brackets $curve]
}

case sensitivity_first_point_holds {
    set curve {{1.0 4.0 at_most} {1.4142 {} none}}
    check {[sensitivity::grid_end $curve] == 1}
    check {[sensitivity::brackets $curve] eq {{upper 1.0 1.4142}}}
}

case sensitivity_grid_not_ended {
    set above {{1.0 {} none} {1.4142 300 found} {2.0 260 found}}
    set below {{1.0 100 found} {1.4142 50 found}}
    foreach curve [list {} $above $below] {
        check {[sensitivity::grid_end $curve] == -1} $curve
        raises {sensitivity::brackets $curve} "the grid has not ended"
    }
}

# grid run with a stand-in for the children: points below a frequency at
# 100 mV, none above it
proc sensitivity_measure {limit batch} {
    lappend ::sensitivity_batches $batch
    lmap ghz $batch {expr {$ghz <= $limit ? [list $ghz 100 found] : [list $ghz {} none]}}
}

case sensitivity_grid_run_ends {
    # 45.25 GHz is the second of a batch, 32 GHz the first
    set ::sensitivity_batches {}
    set curve [sensitivity::grid {sensitivity_measure 40}]
    check {[llength $curve] == 12 && [lindex $curve end 2] eq "none"} $curve
    check {[llength $::sensitivity_batches] == 6} $::sensitivity_batches
    set ::sensitivity_batches {}
    set curve [sensitivity::grid {sensitivity_measure 30}]
    check {[llength $curve] == 11 && [lindex $curve end 0] == 32.0} $curve
    check {[llength $::sensitivity_batches] == 6} $::sensitivity_batches
}

case sensitivity_grid_ends_at_its_last_point {
    # the twentieth point, 724 GHz, ends the grid; one more would be needed above it
    set curve [sensitivity::grid {sensitivity_measure 600}]
    check {[llength $curve] == 20 && [lindex $curve end 2] eq "none"} [lindex $curve end]
    raises {sensitivity::grid {sensitivity_measure 800}} "the grid has not ended by 20 points"
}

case sensitivity_grid_never_ends {
    set ::sensitivity_batches {}
    raises {sensitivity::grid {sensitivity_measure 1000}} "the grid has not ended by 20 points"
    set asked [concat {*}$::sensitivity_batches]
    check {[llength $asked] == 20 && [sensitivity_close [lindex $asked end] [expr {2.0 ** 9.5}]]} $asked
}

# frequency search at the drive, pass below or above fail
case sensitivity_crossing_upper {
    set ::sensitivity_asked {}
    set found [sensitivity::crossing {sensitivity_below 49.3} 45.254834 64.0]
    check {[dict get $found ghz] <= 49.3 && [dict get $found ghz] > 49.3 / 2.0 ** (1.0 / 64)} $found
    check {[sensitivity_close [dict get $found ratio] [expr {2.0 ** (1.0 / 64)}]]} $found
    check {[lrange $::sensitivity_asked 0 1] eq {45.254834 64.0} && [llength $::sensitivity_asked] == 7} $::sensitivity_asked
}

case sensitivity_crossing_lower {
    set found [sensitivity::crossing {sensitivity_above 1.6} 2.0 1.4142135623730951]
    check {[dict get $found ghz] >= 1.6 && [dict get $found ghz] < 1.6 * 2.0 ** (1.0 / 64)} $found
}

case sensitivity_crossing_bracket_broken {
    raises {sensitivity::crossing {sensitivity_below 40} 45.254834 64.0} "the bracket does not hold at 45.2548 GHz: the point does not lock*"
    raises {sensitivity::crossing {sensitivity_below 70} 45.254834 64.0} "the bracket does not hold at 64.0000 GHz: the point locks*"
}

# the curve's lowest point
case sensitivity_lowest_either_order {
    set curve {{1.0 50 found} {2.0 20 found} {4.0 {} none}}
    check {[sensitivity::lowest $curve] eq {2.0 20 found}}
    check {[sensitivity::lowest [lreverse $curve]] eq {2.0 20 found}}
    check {[sensitivity::lowest {{1.0 4.0 at_most} {2.0 20 found}}] eq {1.0 4.0 at_most}}
    check {[sensitivity::lowest {{2.0 20 found} {1.0 4.0 at_most}}] eq {1.0 4.0 at_most}}
    raises {sensitivity::lowest {{1.0 {} none}}} "no point of the curve locks"
}

# child output
case sensitivity_child_answer {
    check {[sensitivity::answer "x\nleast = found 72.5\n" least] eq {found 72.5}}
    check {[sensitivity::answer "least = none \n" least] eq {none}}
    raises {sensitivity::answer "least = found 72.5\nleast = found 70\n" least} "2 lines of least*"
    raises {sensitivity::answer "ngspice exited 1\n" least} "0 lines of least*"
}

case sensitivity_child_grid_point {
    check {[sensitivity::grid_point 10.0 "least = found 72.5\n"] eq {10.0 72.5 found}}
    check {[sensitivity::grid_point 10.0 "least = at_most 4.0\n"] eq {10.0 4.0 at_most}}
    check {[sensitivity::grid_point 64.0 "least = none \n"] eq {64.0 {} none}}
    foreach garbled {"least = found" "least = found nan" "least = found -3" "least = maybe 72.5" "least = found 72.5 mV" "least = none 300"} {
        raises {sensitivity::grid_point 10.0 $garbled} "*at 10.0 GHz*"
    }
}

# plot
proc sensitivity_plot {svg tt slow {path ""}} {
    set saved $::env(PATH)
    if {$path ne ""} {
        set ::env(PATH) $path
    }
    set status [catch {
        exec [info nameofexecutable] [file join $::root benches plot_sensitivity.tcl] cml_div2_2 $svg $tt $slow 2>@1
    } output]
    set ::env(PATH) $saved
    return [list $status $output]
}

proc sensitivity_garbled {name text} {
    set dir [fresh_dir sensitivity_$name]
    write_file [file join $dir div_sensitivity.csv] $text
    return $dir
}

case sensitivity_plot_draws {
    set dir [fresh_dir sensitivity_plot]
    set svg [file join $dir cml_div2_2_sensitivity.svg]
    lassign [sensitivity_plot $svg [file join $sensitivity_cases tt] [file join $sensitivity_cases slow]] status output
    check {$status == 0} $output
    set lines [split [ngspice::slurp $svg] \n]
    check {[string match "<?xml *" [lindex $lines 0]]}
    check {[string match "<!-- drawn by benches/plot_sensitivity.tcl from *tt/div_sensitivity.csv and *slow/div_sensitivity.csv -->" [lindex $lines 1]]} [lindex $lines 1]
    set text [join $lines \n]
    foreach title {"tt, at most this amplitude" "slow, no lock at 512 mV" "250 mV, the library drive" "drawn by benches/plot_sensitivity.tcl"} {
        check {[string first $title $text] >= 0} $title
    }
    check {[string match "# generated by benches/plot_sensitivity.tcl *" [ngspice::slurp [file join $dir cml_div2_2_sensitivity.gp]]]}
}

case sensitivity_plot_missing_csv {
    set dir [fresh_dir sensitivity_plot_missing]
    lassign [sensitivity_plot [file join $dir out.svg] [file join $sensitivity_cases tt] $dir] status output
    check {$status != 0 && [string match "plot_sensitivity: no file *div_sensitivity.csv*" $output]} $output
    check {![file exists [file join $dir out.svg]]}
}

case sensitivity_plot_garbled_csv {
    set good [ngspice::slurp [file join $sensitivity_cases slow div_sensitivity.csv]]
    set dir [fresh_dir sensitivity_plot_garbled]
    foreach {name text pattern} [list \
        header [string map {least_mv least} $good] "*no header*" \
        nan [string map {,24.68, ,nan,} $good] "*garbled amplitude*" \
        fields [string map {,24.68,found ,24.68} $good] "*garbled line*" \
        bound [string map {24.68,found 24.68,maybe} $good] "*unknown bound*" \
        none [string map {,,none ,300,none} $good] "*amplitude on a point without lock*" \
        empty_amplitude [string map {,24.68, ,,} $good] "*garbled amplitude*" \
        negative [string map {,24.68, ,-24.68,} $good] "*garbled amplitude*" \
        order [string map {2.0000, 2.9000,} $good] "*unordered frequency*" \
        points "ghz,least_mv,bound\n" "*no points*"] {
        lassign [sensitivity_plot [file join $dir $name.svg] [file join $sensitivity_cases tt] [sensitivity_garbled $name $text]] status output
        check {$status != 0 && [string match $pattern $output]} "$name: $output"
        check {![file exists [file join $dir $name.svg]]} $name
    }
}

case sensitivity_plot_gnuplot_fails {
    set dir [fresh_dir sensitivity_plot_gnuplot]
    set tt [file join $sensitivity_cases tt]
    set slow [file join $sensitivity_cases slow]
    lassign [sensitivity_plot [file join $dir a.svg] $tt $slow [file join $dir absent]] status output
    check {$status != 0 && [string match "*gnuplot not found*" $output]} $output

    # stand-ins that fail, and that exit 0 without drawing
    foreach {name body pattern} {failing "exit 3" "*gnuplot failed*" silent "exit 0" "*gnuplot wrote no*"} {
        set bin [fresh_dir sensitivity_plot_$name]
        write_file [file join $bin gnuplot] "#!/bin/sh\n$body"
        file attributes [file join $bin gnuplot] -permissions 0755
        lassign [sensitivity_plot [file join $dir $name.svg] $tt $slow "$bin:$::env(PATH)"] status output
        check {$status != 0 && [string match $pattern $output]} "$name: $output"
    }
}

proc sensitivity_schematics {dir extra} {
    set text ""
    foreach cell {cml_bias_2 cml_ef_2 cml_latch_2 cml_div2_2} {
        append text [ngspice::slurp [file join $::root build xschem $cell.spice]] \n
    }
    write_file [file join $dir cells.spice] "$text[join $extra \n]\n"
}

case sensitivity_bench_arguments {
    set dir [fresh_dir sensitivity_arguments]
    set header [tt_header $dir]
    set cells [sensitivity_schematics $dir {}]
    foreach {arguments pattern} {
        {} "div_sensitivity: one divider cell, not 0*"
        {cml_div2_2 cml_div2_4} "div_sensitivity: one divider cell, not 2*"
        {cml_latch_2} "div_sensitivity: unknown divider cell cml_latch_2*"
        {amplitude cml_div2_2} "div_sensitivity: usage: amplitude CELL GHZ*"
        {crossing cml_div2_2 40} "div_sensitivity: usage: crossing CELL PASS_GHZ FAIL_GHZ*"
    } {
        lassign [run_bench div_sensitivity.tcl $dir $header $cells {*}$arguments] status output errors
        check {$status != 0 && [string match $pattern $errors]} "$arguments: $errors"
        check {![string match *=* $output]} $output
    }
}

case sensitivity_bench_failed_ngspice_run {
    set dir [fresh_dir sensitivity_failed]
    set cells [sensitivity_schematics $dir {"xbroken n1 n2 nokit_cell"}]
    lassign [run_bench div_sensitivity.tcl $dir [tt_header $dir] $cells cml_div2_2] status output errors
    check {$status != 0} $output
    check {![string match *_ghz* $output] && ![string match *least_mv* $output]} $output
    check {[string match "*div_sensitivity: runs that failed: amplitude_1.0000: div_sensitivity: ngspice*" $errors]} $errors
    check {![file exists [file join $dir div_sensitivity.csv]]}
}

# on the extracted cml_div2_2 at tt: the least amplitude at 10 GHz against
# points a fifth below and a quarter above it, and the drive in its trace
case sensitivity_least_against_neighbours {
    set dir [fresh_dir sensitivity_extracted]
    set path [file join $root signoff cml.limits.toml]
    set corner [dict get [config::corners [ngspice::slurp $path] $path] tt]
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set header [write_file [file join $dir header.spice] [join [list "* tt" {*}[config::header $corner $models]] \n]]
    set text ""
    foreach cell {cml_bias_2 cml_ef_2 cml_div2_2} {
        append text [ngspice::slurp [file join $root build extracted $cell.spice]] \n
    }
    set cells [write_file [file join $dir cells.spice] $text]

    set search [file join $dir search]
    file mkdir $search
    lassign [run_bench div_sensitivity.tcl $search $header $cells amplitude cml_div2_2 10] status output errors
    check {$status == 0} $errors
    lassign [sensitivity::answer $output least] bound least
    check {$bound eq "found" && $least > 8 && $least < 500} $output

    set setup [divider::setup $cells cml_div2_2]
    ngspice::setup $dir $header
    set log [open [file join $dir points.csv] w]
    set below [sensitivity::point $setup $dir $header $cells $log 10.0 [expr {0.8 * $least}]]
    set above [sensitivity::point $setup $dir $header $cells $log 10.0 [expr {1.25 * $least}]]
    close $log
    check {!$below && $above} "$least mV: $below $above"

    # the differential input swings twice the amplitude on each wire
    lassign [divider::point_times 10.0] period start stop step
    set trace [divider::read_trace [file join $search [format "%s_%.2fmV.txt" [divider::point_name 10.0] $least]] $stop $step]
    set input [divider::column $trace input]
    set swing [expr {[tcl::mathfunc::max {*}$input] - [tcl::mathfunc::min {*}$input]}]
    check {abs($swing / (2e-3 * $least) - 1) < 0.01} "$swing V against $least mV"
}
