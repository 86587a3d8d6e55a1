# Keeps the runs of the sensitivity benches in doc/sensitivity for the divider
# pages and their plots, with a record of the inputs that the runs depend on:
# the bench's scripts and the extracted netlist of each cell of the bench. The
# corner of each run is kept in its header.spice and its command in
# command.txt. The kept files are the run's own, with the checkout's path
# written as . and the kit's as $PDK_ROOT. `make sensitivity` runs both
# benches with signoff sim and then this script; the unit tests hold the
# record to the checkout, so a kept run whose inputs have changed fails them
# until `make sensitivity` runs again.
source [file join [file dirname [file normalize [info script]]] lib kept.tcl]

namespace eval keep_sensitivity {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable generator benches/keep_sensitivity.tcl
    variable benches {div_sensitivity_2 div_sensitivity_4}
    variable scripts {benches/div_sensitivity.tcl benches/lib/divider.tcl benches/lib/ngspice.tcl}
    variable folder {doc sensitivity}
    variable record inputs.txt
    variable figures {lowest_ghz highest_ghz least_mv_min}

    # file of a run folder -> its kept name; the log names would fall
    # under .gitignore
    variable files {
        command.log output.txt
        command.log.cmd command.txt
        header.spice header.spice
        div_sensitivity.csv div_sensitivity.csv
        div_sensitivity_points.csv div_sensitivity_points.csv
    }
}

proc keep_sensitivity::folder {root {bench ""} {corner ""}} {
    variable folder
    return [file join $root {*}$folder {*}[concat $bench $corner]]
}

proc keep_sensitivity::run_folder {root bench corner} {
    return [file join $root build signoff cml.sim.$bench spec $bench $corner]
}

# the models of the kit as a kept header names them
proc keep_sensitivity::models {} {
    return {$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models}
}

# a run's text with the paths of this machine written as the kept files hold them
proc keep_sensitivity::portable {root text} {
    return [string map [list [file normalize $root] . $::env(PDK_ROOT) {$PDK_ROOT}] $text]
}

# paths below the root of every input of the runs, the scripts first and
# then each cell's extracted netlist in the order of the benches' cells
proc keep_sensitivity::inputs {root} {
    variable benches
    variable scripts
    set cells {}
    foreach bench $benches {
        lappend cells {*}[dict get [kept::bench_table $root $bench] cell]
    }
    return [list {*}$scripts {*}[kept::netlists $cells]]
}

proc keep_sensitivity::read_record {root} {
    variable generator
    variable record
    return [kept::read_record [file join [folder $root] $record] $generator]
}

# what keeps the kept runs from standing for the checkout, one message each;
# empty where they stand for it
proc keep_sensitivity::differences {root} {
    variable benches
    lassign [read_record $root] revision digests
    set found [kept::input_differences $root $digests [inputs $root]]
    set models [models]
    dict for {corner table} [kept::corners $root] {
        set header [join [config::header $table $models] \n]
        foreach bench $benches {
            set dir [folder $root $bench $corner]
            if {![file isdirectory $dir]} {
                lappend found "$bench $corner: not kept"
                continue
            }
            set lines [lmap line [split [string trim [ngspice::slurp [file join $dir header.spice]]] \n] {string trim $line}]
            if {[lindex $lines 0] ne "* $corner" || [join [lrange $lines 1 end] \n] ne $header} {
                lappend found "$bench $corner: the kept run's header.spice is not that of the corner"
            }
            set command [config::run_command [file join $dir command.txt]]
            set current [dict get [kept::bench_table $root $bench] command]
            if {$command ne $current} {
                lappend found "$bench $corner: the kept run ran '$command', the bench now runs '$current'"
            }
        }
    }
    return $found
}

# each corner's run of each bench into doc/sensitivity, and the record with
# the revision of the checkout unless one is given
proc keep_sensitivity::keep {root {revision ""}} {
    variable generator
    variable benches
    variable files
    variable figures
    variable record
    # the checkout as it is before this writes its own tracked files
    if {$revision eq ""} {
        set revision [config::revision $root]
    }
    set corners [dict keys [kept::corners $root]]
    foreach bench $benches {
        set cells [dict get [kept::bench_table $root $bench] cell]
        foreach corner $corners {
            set run [run_folder $root $bench $corner]
            foreach {name kept} $files {
                if {![file isfile [file join $run $name]]} {
                    error "the run of $bench at $corner has no $name: [file join $run $name]"
                }
            }
            set output [ngspice::slurp [file join $run command.log]]
            foreach figure $figures {
                if {![regexp -line "^$figure = \\S+$" $output]} {
                    error "the run of $bench at $corner prints no $figure"
                }
            }
            set netlist [ngspice::slurp [file join $run cells.spice]]
            foreach cell $cells {
                set text [string trim [ngspice::slurp [file join $root build extracted $cell.spice]]]
                if {[string first $text $netlist] < 0} {
                    error "the run of $bench at $corner did not simulate build/extracted/$cell.spice as it is now"
                }
            }
        }
    }

    file mkdir [folder $root]
    foreach bench $benches {
        file delete -force [folder $root $bench]
        foreach corner $corners {
            set run [run_folder $root $bench $corner]
            file mkdir [folder $root $bench $corner]
            foreach {name kept} $files {
                set channel [open [file join [folder $root $bench $corner] $kept] w]
                puts -nonewline $channel [portable $root [ngspice::slurp [file join $run $name]]]
                close $channel
            }
        }
    }
    kept::write [file join [folder $root] $record] [kept::record_text $root $generator $revision \
        "from the runs of signoff sim for [join $benches { and }] (make sensitivity)" [inputs $root]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        if {[llength $argv] != 0} {
            error "usage: tclsh benches/keep_sensitivity.tcl"
        }
        keep_sensitivity::keep $keep_sensitivity::root
        puts "kept the runs of [join $keep_sensitivity::benches { and }] in [keep_sensitivity::folder $keep_sensitivity::root]"
    } message]} {
        puts stderr "keep_sensitivity: $message"
        exit 1
    }
}
