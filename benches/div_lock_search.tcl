source [file join [file dirname [file normalize [info script]]] lib divider.tcl]
source [file join $divider::root char config.tcl]
source [file join $divider::here pool.tcl]

namespace eval lock {
    variable root $divider::root
    variable samples 30
    variable jobs 3
    variable runs [file join build div_lock]

    # bisection, in GHz
    variable below_ghz 16.0
    variable halvings 5

    # the kit libraries whose sections signoff swaps for their _mismatch
    # sections in a sample's header; cornerDIO keeps its own
    variable mismatched {cornerMOSlv.lib cornerMOShv.lib cornerRES.lib cornerCAP.lib cornerHBT.lib}

    variable keys {cell corner all_locked_ghz nominal_ghz locked_at_nominal samples seeds wall_s}
}

# sections of a kit corner library, in lower case
proc lock::sections {path} {
    set found {}
    foreach line [split [ngspice::slurp $path] \n] {
        if {[regexp -nocase {^\s*\.lib\s+(\S+)\s*$} $line -> name]} {
            lappend found [string tolower $name]
        }
    }
    return $found
}

# a sample's header as signoff writes it into the sample's run folder
proc lock::header {corner models seed} {
    variable mismatched
    if {![string is integer -strict $seed] || $seed < 1} {
        error "garbled seed $seed"
    }
    set lines [config::header $corner $models]

    # mismatch sections
    foreach library $mismatched {
        set path [file join $models $library]
        set index [lsearch -all -exact [lmap line $lines {lrange $line 0 1}] [list .lib $path]]
        if {[llength $index] != 1} {
            error "the corner header holds [llength $index] lines of $library"
        }
        set section [lindex $lines $index 2]_mismatch
        if {$section ni [sections $path]} {
            error "$library has no section $section"
        }
        lset lines $index ".lib $path $section"
    }

    # signoff writes the seed with a space after it
    set index [lsearch -all -regexp $lines {^\.option seed=\S+$}]
    if {[llength $index] != 1} {
        error "the corner header holds [llength $index] seed lines"
    }
    lset lines $index ".option seed=$seed "
    return "[join [list "* [dict get $corner name] sample $seed" {*}$lines] \n]\n"
}

# the bench of signoff/cml.toml that runs cell's div_lock or, where none
# does, its div_sweep at the default load: {name cells}
proc lock::bench {toml cell} {
    foreach script {div_lock div_sweep} {
        foreach table [config::tables $toml bench signoff/cml.toml] {
            if {[dict exists $table command] && [dict get $table command] eq "tclsh benches/$script.tcl $cell"} {
                return [list [dict get $table name] [dict get $table cell]]
            }
        }
    }
    error "no div_lock or div_sweep bench of $cell in signoff/cml.toml"
}

# cells.spice as signoff writes it for a bench, from the extracted netlists
proc lock::cells {name cells extracted} {
    set texts [lmap cell $cells {ngspice::slurp [file join $extracted $cell.spice]}]
    return "* The cells of bench $name\n[join $texts \n]"
}

proc lock::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# run folder of one sample with its header and cells
proc lock::folder {base corner models seed name cells extracted} {
    set dir [file normalize [file join $base [dict get $corner name]_sample_$seed]]
    file delete -force $dir
    file mkdir $dir
    write [file join $dir header.spice] [header $corner $models $seed]
    write [file join $dir cells.spice] [cells $name $cells $extracted]
    return $dir
}

proc lock::key {ghz} {
    return [format %.4f $ghz]
}

# a frequency as the report prints it, to 0.1 MHz without trailing zeros
proc lock::number {ghz} {
    return [string trimright [string trimright [key $ghz] 0] .]
}

# locked samples at one frequency, in batches of jobs in seed order; with
# full unset a batch that holds an unlocked sample ends the frequency.
# evaluate takes GHz and a list of seeds and returns their 0 or 1 in order
proc lock::tally {evaluate ghz full} {
    variable samples
    variable jobs
    set locked 0
    set run 0
    for {set first 1} {$first <= $samples} {incr first $jobs} {
        set seeds {}
        for {set seed $first} {$seed < $first + $jobs && $seed <= $samples} {incr seed} {
            lappend seeds $seed
        }
        set verdicts [{*}$evaluate $ghz $seeds]
        if {[llength $verdicts] != [llength $seeds]} {
            error "[llength $verdicts] verdicts for [llength $seeds] samples at $ghz GHz"
        }
        foreach verdict $verdicts {
            if {$verdict ni {0 1}} {
                error "garbled verdict $verdict at $ghz GHz"
            }
            incr locked $verdict
            incr run
        }
        if {!$full && $locked < $run} {
            break
        }
    }
    return [list $locked $run]
}

# every sample at the nominal fmax_in, then a bisection of halvings steps
# from below_ghz down for the highest frequency at which all of them lock;
# below the nominal the low end must hold every sample, and where every
# sample holds the nominal the bisection runs above it and its top must lose one
proc lock::search {evaluate nominal} {
    variable samples
    variable below_ghz
    variable halvings
    set points [dict create]
    set tally [tally $evaluate $nominal 1]
    dict set points [key $nominal] $tally
    set at_nominal [lindex $tally 0]

    if {$at_nominal == $samples} {
        set pass $nominal
        set top [expr {$nominal + $below_ghz}]
        set tally [tally $evaluate $top 0]
        dict set points [key $top] $tally
        if {[lindex $tally 0] == [lindex $tally 1]} {
            error "every sample locks at [number $top] GHz, [number $below_ghz] GHz above the nominal fmax_in of [number $nominal] GHz"
        }
    } else {
        set pass [expr {$nominal - $below_ghz}]
        set tally [tally $evaluate $pass 0]
        dict set points [key $pass] $tally
        if {[lindex $tally 0] < [lindex $tally 1]} {
            error "[expr {[lindex $tally 1] - [lindex $tally 0]}] of [lindex $tally 1] samples unlocked at the low end,\
                [number $pass] GHz"
        }
    }

    set step $below_ghz
    for {set index 0} {$index < $halvings} {incr index} {
        set step [expr {$step / 2.0}]
        set ghz [expr {$pass + $step}]
        set tally [tally $evaluate $ghz 0]
        dict set points [key $ghz] $tally
        if {[lindex $tally 0] == [lindex $tally 1] && [lindex $tally 1] == $samples} {
            set pass $ghz
        }
    }
    return [dict create all_locked_ghz $pass nominal_ghz $nominal locked_at_nominal $at_nominal step $step points $points]
}

# report
proc lock::report_text {first found cell corner seconds} {
    variable samples
    set lines [list $first \
        "cell = $cell" \
        "corner = $corner" \
        "all_locked_ghz = [number [dict get $found all_locked_ghz]]" \
        "nominal_ghz = [number [dict get $found nominal_ghz]]" \
        "locked_at_nominal = [dict get $found locked_at_nominal]" \
        "samples = $samples" \
        "seeds = 1-$samples" \
        "wall_s = [format %.0f $seconds]"]
    dict for {ghz tally} [dict get $found points] {
        lassign $tally locked run
        lappend lines "ghz [number $ghz]: $locked locked of $run run"
    }
    return "[join $lines \n]\n"
}

proc lock::read_report {text {source report}} {
    variable keys
    variable samples
    set lines [split [string trimright $text \n] \n]
    if {![string match "generated by benches/div_lock_search.tcl *" [lindex $lines 0]]} {
        error "$source: no first line from benches/div_lock_search.tcl"
    }
    set values [dict create]
    set points [dict create]
    foreach line [lrange $lines 1 end] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            if {$name ni $keys} {
                error "$source: unknown line: $line"
            }
            if {[dict exists $values $name]} {
                error "$source: $name given twice"
            }
            dict set values $name $value
        } elseif {[regexp {^ghz (\S+): (\d+) locked of (\d+) run$} $line -> ghz locked run]} {
            if {![string is double -strict $ghz] || $ghz <= 0 || $locked > $run || $run < 1 || $run > $samples} {
                error "$source: garbled point: $line"
            }
            if {[dict exists $points [key $ghz]]} {
                error "$source: $ghz GHz given twice"
            }
            dict set points [key $ghz] [list $locked $run]
        } else {
            error "$source: unparsed line: $line"
        }
    }
    foreach name $keys {
        if {![dict exists $values $name]} {
            error "$source: no $name"
        }
    }
    foreach name {all_locked_ghz nominal_ghz wall_s} {
        set value [dict get $values $name]
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value] || $value < 0} {
            error "$source: garbled $name: $value"
        }
    }
    if {[dict get $values samples] ne $samples || [dict get $values seeds] ne "1-$samples"} {
        error "$source: [dict get $values samples] samples of seeds [dict get $values seeds], not $samples of 1-$samples"
    }
    set at_nominal [dict get $values locked_at_nominal]
    if {![string is integer -strict $at_nominal] || $at_nominal < 0 || $at_nominal > $samples} {
        error "$source: garbled locked_at_nominal: $at_nominal"
    }
    set nominal [key [dict get $values nominal_ghz]]
    if {![dict exists $points $nominal] || [dict get $points $nominal] ne [list $at_nominal $samples]} {
        error "$source: no point of every sample at the nominal [dict get $values nominal_ghz] GHz with $at_nominal locked"
    }
    set all_locked [key [dict get $values all_locked_ghz]]
    if {![dict exists $points $all_locked] || [dict get $points $all_locked] ne [list $samples $samples]} {
        error "$source: no point of every sample locked at [dict get $values all_locked_ghz] GHz"
    }
    dict set values points $points
    return $values
}

# one frequency for the given seeds, each sample a child div_lock in its own
# run folder, at most jobs at once
proc lock::run_samples {cell corner_name folders ghz seeds} {
    variable jobs
    variable root
    set tasks [dict create]
    foreach seed $seeds {
        set dir [dict get $folders $seed]
        dict set tasks $seed [dict create \
            command [list [info nameofexecutable] [file join $root benches div_lock.tcl] $cell $ghz] \
            env [list SIGNOFF_DIR $dir SIGNOFF_HEADER [file join $dir header.spice] \
                SIGNOFF_NETLIST [file join $dir cells.spice] SIGNOFF_CORNER $corner_name SIGNOFF_SEED $seed]]
    }
    set finished [pool::run $jobs $tasks]

    set verdicts {}
    foreach seed $seeds {
        set dir [dict get $folders $seed]
        set output [dict get $finished $seed output]
        write [file join $dir div_lock_[key $ghz].log] $output
        if {[dict get $finished $seed failed] ne ""} {
            error "sample $seed at $ghz GHz failed: [string trim $output] ([dict get $finished $seed failed]); run folder $dir"
        }
        lappend verdicts [dict get [ngspice::values $output locked] locked]
    }
    puts stderr "div_lock_search: $ghz GHz, seeds $seeds: $verdicts"
    return $verdicts
}

proc lock::main {arguments} {
    variable root
    variable runs
    variable samples
    if {[llength $arguments] ni {3 4}} {
        error "usage: tclsh benches/div_lock_search.tcl CELL NOMINAL_GHZ REPORT ?CORNER?"
    }
    lassign $arguments cell nominal report corner_name
    if {$corner_name eq ""} {
        set corner_name tt
    }
    if {![string is double -strict $nominal] || $nominal <= 0} {
        error "garbled nominal fmax_in $nominal"
    }
    set target [file normalize $report]
    cd $root
    set started [clock milliseconds]
    set revision [config::revision $root]

    set path [file join signoff cml.limits.toml]
    set corners [config::corners [ngspice::slurp $path] $path]
    if {![dict exists $corners $corner_name]} {
        error "no corner $corner_name in $path"
    }
    set corner [dict get $corners $corner_name]
    lassign [bench [ngspice::slurp [file join signoff cml.toml]] $cell] name cells
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]

    # one run folder for each sample
    set base [file join $runs $cell]
    set folders [dict create]
    for {set seed 1} {$seed <= $samples} {incr seed} {
        dict set folders $seed [folder $base $corner $models $seed $name $cells [file join build extracted]]
    }

    set found [search [list lock::run_samples $cell $corner_name $folders] $nominal]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set text [report_text "generated by benches/div_lock_search.tcl [join $arguments] at revision $revision, cells of bench $name, run folders in $base" \
        $found $cell $corner_name $seconds]
    read_report $text
    write $target $text
    puts -nonewline $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {lock::main $argv} message]} {
        puts stderr "div_lock_search: $message"
        exit 1
    }
}
