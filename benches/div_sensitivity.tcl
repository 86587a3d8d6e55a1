source [file join [file dirname [file normalize [info script]]] lib divider.tcl]
source [file join $divider::here pool.tcl]

namespace eval sensitivity {
    variable script [file normalize [info script]]
    variable jobs 2

    # amplitude search, mV peak to peak on each wire
    variable low_mv 4.0
    variable high_mv 512.0
    variable amplitude_halvings 6

    # frequency grid, GHz
    variable first_ghz 1.0
    variable points_per_octave 2
    variable grid_limit 20

    # the library's drive and the frequency search at it
    variable drive_mv 250.0
    variable frequency_halvings 5
}

# count halvings on a log scale between a value at which evaluate returns 1
# and one at which it returns 0: {pass fail points}
proc sensitivity::halve {evaluate pass fail count} {
    set points {}
    for {set index 0} {$index < $count} {incr index} {
        set middle [expr {sqrt($pass * $fail)}]
        set verdict [{*}$evaluate $middle]
        lappend points $middle $verdict
        if {$verdict} {
            set pass $middle
        } else {
            set fail $middle
        }
    }
    return [list $pass $fail $points]
}

# least amplitude by halving on a log scale; evaluate takes mV and returns
# 1 or 0; the result holds least (mV, empty for none), bound (found, at_most
# or none) and points {mV verdict ...}
proc sensitivity::least {evaluate} {
    variable low_mv
    variable high_mv
    variable amplitude_halvings
    set points {}
    set verdict [{*}$evaluate $high_mv]
    lappend points $high_mv $verdict
    if {!$verdict} {
        return [dict create least "" bound none points $points]
    }

    lassign [halve $evaluate $high_mv $low_mv $amplitude_halvings] high low halved
    lappend points {*}$halved

    # every halving passed, so the lower end itself decides
    if {$low == $low_mv} {
        set verdict [{*}$evaluate $low_mv]
        lappend points $low_mv $verdict
        if {$verdict} {
            return [dict create least $low_mv bound at_most points $points]
        }
    }
    return [dict create least $high bound found points $points]
}

proc sensitivity::grid_ghz {index} {
    variable first_ghz
    variable points_per_octave
    return [expr {$first_ghz * 2.0 ** (double($index) / $points_per_octave)}]
}

# a grid point that divides the library's drive
proc sensitivity::holds {point} {
    variable drive_mv
    lassign $point ghz least bound
    if {$bound ni {found at_most none}} {
        error "unknown bound $bound at $ghz GHz"
    }
    return [expr {$bound ne "none" && $least <= $drive_mv}]
}

# the curve up to the point that ends the grid, jobs grid points at a time,
# so a point measured past the end stays out of it; measure takes a list of
# GHz and returns their points {ghz least bound}
proc sensitivity::grid {measure} {
    variable jobs
    variable grid_limit
    set curve {}
    set index 0
    while {[grid_end $curve] < 0} {
        if {$index >= $grid_limit} {
            error "the grid has not ended by $grid_limit points"
        }
        set batch {}
        for {set count 0} {$count < $jobs && $index < $grid_limit} {incr count; incr index} {
            lappend batch [grid_ghz $index]
        }
        lappend curve {*}[{*}$measure $batch]
    }
    return [lrange $curve 0 [grid_end $curve]]
}

# place in the curve {{ghz least bound} ...} of the point that ends the grid:
# the first point above the drive or without lock after one at or below
# it, -1 while the grid goes on
proc sensitivity::grid_end {curve} {
    set down 0
    set index 0
    foreach point $curve {
        if {[holds $point]} {
            set down 1
        } elseif {$down} {
            return $index
        }
        incr index
    }
    return -1
}

# the grid points on either side of each crossing of the drive, as
# {side pass_ghz fail_ghz}; side is lower or upper, and the lower one is
# missing where the first grid point already holds
proc sensitivity::brackets {curve} {
    set end [grid_end $curve]
    if {$end < 0} {
        error "the grid has not ended"
    }
    set first -1
    for {set index 0} {$index <= $end} {incr index} {
        if {[holds [lindex $curve $index]]} {
            set first $index
            break
        }
    }
    set found {}
    if {$first > 0} {
        lappend found [list lower [lindex $curve $first 0] [lindex $curve $first-1 0]]
    }
    lappend found [list upper [lindex $curve $end-1 0] [lindex $curve $end 0]]
    return $found
}

# the point of the curve with the least amplitude, the first of equals
proc sensitivity::lowest {curve} {
    set found ""
    foreach point $curve {
        lassign $point ghz least bound
        if {$bound ne "none" && ($found eq "" || $least < [lindex $found 1])} {
            set found $point
        }
    }
    if {$found eq ""} {
        error "no point of the curve locks"
    }
    return $found
}

# frequency at the crossing by halving on a log scale, a fixed count, after
# both ends are run; evaluate takes GHz and returns 1 or 0
proc sensitivity::crossing {evaluate pass fail} {
    variable frequency_halvings
    set points {}
    foreach {ghz expected} [list $pass 1 $fail 0] {
        set verdict [{*}$evaluate $ghz]
        lappend points $ghz $verdict
        if {$verdict != $expected} {
            error "the bracket does not hold at [format %.4f $ghz] GHz: the point\
                [expr {$verdict ? "locks" : "does not lock"}] at the drive"
        }
    }
    lassign [halve $evaluate $pass $fail $frequency_halvings] pass fail halved
    lappend points {*}$halved
    return [dict create ghz $pass ratio [expr {max($pass, $fail) / min($pass, $fail)}] points $points]
}

# one point in the run folder, at a frequency in GHz and an amplitude in mV;
# its deck, log and trace are kept under a name that holds both
proc sensitivity::point {setup dir header netlist log ghz mv} {
    dict set setup drive_pp_v [expr {$mv / 1000.0}]
    set result [divider::point $setup $dir $header $netlist $ghz]
    set name [divider::point_name $ghz]
    set kept [format "%s_%.2fmV" $name $mv]
    foreach extension {spice log txt} {
        file rename -force [file join $dir $name.$extension] [file join $dir $kept.$extension]
    }
    dict with result {
        puts $log [join [list [format %.4f $ghz] [format %.3f $mv] $pass $edges $spread "\"$reason\""] ,]
    }
    flush $log
    return [dict get $result pass]
}

proc sensitivity::child_setup {cell} {
    lassign [ngspice::bench_env] dir header netlist
    set setup [divider::setup $netlist $cell]
    ngspice::setup $dir $header
    set log [open [file join $dir points.csv] w]
    puts $log "ghz,mv,pass,edges,spread,reason"
    return [list $setup $dir $header $netlist $log]
}

# child: the least amplitude at one frequency
proc sensitivity::amplitude_main {cell ghz} {
    lassign [child_setup $cell] setup dir header netlist log
    set evaluate [list apply {{setup dir header netlist log ghz mv} {
        sensitivity::point $setup $dir $header $netlist $log $ghz $mv
    }} $setup $dir $header $netlist $log $ghz]
    set found [least $evaluate]
    close $log
    puts "least = [dict get $found bound] [dict get $found least]"
}

# child: the frequency at which the drive stops dividing, between two grid points
proc sensitivity::crossing_main {cell pass fail} {
    variable drive_mv
    lassign [child_setup $cell] setup dir header netlist log
    set evaluate [list apply {{setup dir header netlist log mv ghz} {
        sensitivity::point $setup $dir $header $netlist $log $ghz $mv
    }} $setup $dir $header $netlist $log $drive_mv]
    set found [crossing $evaluate $pass $fail]
    close $log
    puts "crossing = [dict get $found ghz] [dict get $found ratio]"
}

# the one line of a child's output that starts with word
proc sensitivity::answer {output word} {
    set lines [lsearch -all -inline -regexp [split $output \n] "^$word = "]
    if {[llength $lines] != 1} {
        error "[llength $lines] lines of $word in the output: [string trim $output]"
    }
    return [lrange [lindex $lines 0] 2 end]
}

# a grid point {ghz least bound} from an amplitude child's output
proc sensitivity::grid_point {ghz output} {
    set words [answer $output least]
    lassign $words bound least
    switch -- $bound {
        found - at_most {
            if {[llength $words] != 2 || ![string is double -strict $least] || [regexp -nocase {nan|inf} $least] || $least <= 0} {
                error "garbled least amplitude at $ghz GHz: $words"
            }
        }
        none {
            if {[llength $words] != 1} {
                error "an amplitude at $ghz GHz without lock: $words"
            }
        }
        default {
            error "garbled least amplitude at $ghz GHz: $words"
        }
    }
    return [list $ghz $least $bound]
}

# children with the bench's corner and netlist, each in its own run folder;
# tasks is a dict of folder name -> child arguments, and the result a dict
# of folder name -> output
proc sensitivity::run_children {dir header netlist cell tasks} {
    variable jobs
    variable script
    set commands [dict create]
    dict for {name arguments} $tasks {
        file delete -force [file join $dir $name]
        file mkdir [file join $dir $name]
        dict set commands $name [dict create \
            command [list [info nameofexecutable] $script {*}[lindex $arguments 0] $cell {*}[lrange $arguments 1 end]] \
            env [list SIGNOFF_DIR [file join $dir $name] SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist]]
    }
    set finished [pool::run $jobs $commands]

    set outputs [dict create]
    set failures {}
    dict for {name result} $finished {
        set channel [open [file join $dir $name command.log] w]
        puts -nonewline $channel [dict get $result output]
        close $channel
        puts stderr [format "div_sensitivity: %s in %.0f s" $name [dict get $result seconds]]
        if {[dict get $result failed] ne ""} {
            set reason [lsearch -inline -regexp [split [dict get $result output] \n] {^div_sensitivity: }]
            lappend failures "$name: [expr {$reason ne "" ? $reason : [dict get $result failed]}]"
        }
        dict set outputs $name [dict get $result output]
    }
    if {[llength $failures] > 0} {
        error "runs that failed: [join $failures {; }]"
    }
    return $outputs
}

# the points of one child's search, each line led by the search's name
proc sensitivity::gather {dir name channel} {
    set lines [split [string trim [ngspice::slurp [file join $dir $name points.csv]]] \n]
    foreach line [lrange $lines 1 end] {
        puts $channel "$name,$line"
    }
}

proc sensitivity::main {arguments} {
    variable drive_mv
    if {[llength $arguments] != 1} {
        error "one divider cell, not [llength $arguments]: $arguments"
    }
    set cell [lindex [divider::cells $arguments] 0]
    lassign [ngspice::bench_env] dir header netlist
    set setup [divider::setup $netlist $cell]
    puts stderr "div_sensitivity: $cell through [dict get $setup follower], [dict get $setup load] load"
    set points [open [file join $dir div_sensitivity_points.csv] w]
    puts $points "search,ghz,mv,pass,edges,spread,reason"

    set measure [list apply {{dir header netlist cell points batch} {
        set tasks [dict create]
        foreach ghz $batch {
            dict set tasks [format amplitude_%.4f $ghz] [list amplitude $ghz]
        }
        set outputs [sensitivity::run_children $dir $header $netlist $cell $tasks]
        set found {}
        foreach name [dict keys $tasks] ghz $batch {
            lappend found [sensitivity::grid_point $ghz [dict get $outputs $name]]
            sensitivity::gather $dir $name $points
        }
        return $found
    }} $dir $header $netlist $cell $points]
    if {[catch {grid $measure} curve]} {
        close $points
        error $curve
    }

    set channel [open [file join $dir div_sensitivity.csv] w]
    puts $channel "ghz,least_mv,bound"
    foreach point $curve {
        lassign $point ghz least bound
        if {$least ne ""} {
            set least [format %.2f $least]
        }
        puts $channel [join [list [format %.4f $ghz] $least $bound] ,]
    }
    close $channel

    # the crossings of the drive, both at once
    set tasks [dict create]
    foreach bracket [brackets $curve] {
        lassign $bracket side pass fail
        dict set tasks crossing_$side [list crossing $pass $fail]
    }
    set outputs [run_children $dir $header $netlist $cell $tasks]
    set figures [dict create]
    dict for {name output} $outputs {
        set words [answer $output crossing]
        lassign $words ghz ratio
        if {[llength $words] != 2 || ![string is double -strict $ghz] || ![string is double -strict $ratio] || $ghz <= 0} {
            error "garbled crossing from $name: $words"
        }
        dict set figures $name $ghz
        puts stderr [format "div_sensitivity: %s at %.4g GHz, last step a ratio of %.4f" $name $ghz $ratio]
        gather $dir $name $points
    }
    close $points
    if {![dict exists $figures crossing_lower]} {
        puts stderr "div_sensitivity: the first grid point divides $drive_mv mV, so lowest_ghz is that point and lower frequencies were not run"
        dict set figures crossing_lower [lindex $curve 0 0]
    }

    set lowest [lowest $curve]
    puts stderr [format "div_sensitivity: least amplitude %.2f mV (%s) at %.4f GHz; curve in %s, points in %s" \
        [lindex $lowest 1] [lindex $lowest 2] [lindex $lowest 0] \
        [file join $dir div_sensitivity.csv] [file join $dir div_sensitivity_points.csv]]

    puts "lowest_ghz = [format %.4g [dict get $figures crossing_lower]]"
    puts "highest_ghz = [format %.4g [dict get $figures crossing_upper]]"
    puts "least_mv_min = [format %.4g [lindex $lowest 1]]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set mode [lindex $argv 0]
    if {[catch {
        switch -- $mode {
            amplitude {
                if {[llength $argv] != 3} {
                    error "usage: amplitude CELL GHZ"
                }
                sensitivity::amplitude_main {*}[lrange $argv 1 end]
            }
            crossing {
                if {[llength $argv] != 4} {
                    error "usage: crossing CELL PASS_GHZ FAIL_GHZ"
                }
                sensitivity::crossing_main {*}[lrange $argv 1 end]
            }
            default {
                sensitivity::main $argv
            }
        }
    } message]} {
        puts stderr "div_sensitivity: $message"
        exit 1
    }
}
