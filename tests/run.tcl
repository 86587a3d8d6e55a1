set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
set cases [file join $tests cases]
set base [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $base cml-tests.[pid]]
file mkdir $scratch

set passed 0
set failures {}

proc case {name body} {
    global passed failures
    if {[catch {uplevel #0 $body} message]} {
        lappend failures $name $message
    } else {
        incr passed
    }
}

proc check {condition {message ""}} {
    if {![uplevel 1 [list expr $condition]]} {
        error "check failed: $condition $message"
    }
}

# a run folder for one case
proc fresh_dir {name} {
    set dir [file join $::scratch $name]
    file mkdir $dir
    return $dir
}

proc write_file {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

proc append_file {path text} {
    set channel [open $path a]
    puts -nonewline $channel $text
    close $channel
}

# a root of its own for a keeper's cases: the signoff files, the given inputs
# and a copy of the kept folder under doc/
proc kept_copy {name inputs kept} {
    set dir [fresh_dir $name]
    foreach path [list signoff/cml.toml signoff/cml.limits.toml {*}$inputs] {
        file mkdir [file join $dir [file dirname $path]]
        file copy -force [file join $::root $path] [file join $dir $path]
    }
    file mkdir [file join $dir doc]
    file copy -force $kept [file join $dir doc]
    return $dir
}

# corner header of the typical models at the em and headroom supply
proc tt_header {dir} {
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set lines {}
    foreach {library section} {
        cornerMOSlv.lib mos_tt cornerMOShv.lib mos_tt cornerRES.lib res_typ
        cornerCAP.lib cap_typ cornerHBT.lib hbt_typ cornerDIO.lib dio_tt
    } {
        lappend lines ".lib [file join $models $library] $section"
    }
    lappend lines ".option seed=1" ".temp 25" ".param vdd=3.465"
    write_file [file join $dir header.spice] [join $lines \n]
}

# a command bench run as signoff runs it, with its arguments: status, standard
# output, standard error
proc run_bench {script dir header netlist args} {
    set saved [array get ::env]
    set ::env(SIGNOFF_DIR) $dir
    set ::env(SIGNOFF_HEADER) $header
    set ::env(SIGNOFF_NETLIST) $netlist
    set status [catch {
        exec [info nameofexecutable] [file join $::root benches $script] {*}$args \
            2> [file join $dir stderr.txt]
    } output]
    array unset ::env SIGNOFF_*
    array set ::env $saved
    set channel [open [file join $dir stderr.txt] r]
    set errors [read $channel]
    close $channel
    return [list $status $output $errors]
}

proc raises {body {pattern *}} {
    if {![catch {uplevel 1 $body} message]} {
        error "no error from: [string trim $body]"
    }
    if {![string match $pattern $message]} {
        error "error '$message' does not match '$pattern'"
    }
}

# listed misses
set misses [dict create]
set channel [open [file join $tests known_misses.txt] r]
foreach line [split [read $channel] \n] {
    if {[regexp {^\s*(\S+)\s*(.*?)\s*$} $line -> name reason]} {
        dict set misses $name $reason
    }
}
close $channel

foreach path [lsort [glob -directory $tests test_*.tcl]] {
    source $path
}

# report
set failed 0
foreach {name message} $failures {
    if {[dict exists $misses $name]} {
        puts "miss $name ([dict get $misses $name]): $message"
    } else {
        puts "FAIL $name: $message"
        incr failed
    }
}
foreach name [dict keys $misses] {
    if {$name ni [dict keys $failures]} {
        puts "listed miss $name did not fail"
    }
}
if {$failed == 0} {
    file delete -force $scratch
} else {
    puts "scratch kept in $scratch"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
