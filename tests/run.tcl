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
