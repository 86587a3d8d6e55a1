namespace eval pool {
    variable running 0
    variable outputs
}

proc pool::finished {pipe key} {
    variable outputs
    variable running
    append outputs($key) [read $pipe]
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    if {[catch {close $pipe} message]} {
        set outputs($key,failed) $message
    }
    set outputs($key,seconds) [expr {([clock milliseconds] - $outputs($key,started)) / 1000.0}]
    incr running -1
}

# child processes, at most jobs at once; tasks is a dict of key ->
# {command {argv ...} env {NAME value ...}}, and the result a dict of key ->
# {output text seconds s failed message}, failed empty where the child exited 0
proc pool::run {jobs tasks} {
    variable outputs
    variable running
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "jobs must be a whole number of at least 1, not $jobs"
    }
    array unset outputs
    set running 0
    set queue [dict keys $tasks]
    while {[llength $queue] > 0 || $running > 0} {
        while {$running < $jobs && [llength $queue] > 0} {
            set key [lindex $queue 0]
            set queue [lrange $queue 1 end]
            set task [dict get $tasks $key]
            set outputs($key) ""
            set outputs($key,started) [clock milliseconds]

            # the child takes the environment at its start; the env array is
            # restored name by name, as unsetting it whole unlinks it from the process
            set added [expr {[dict exists $task env] ? [dict get $task env] : {}}]
            set saved [dict create]
            foreach name [dict keys $added] {
                if {[info exists ::env($name)]} {
                    dict set saved $name $::env($name)
                }
            }
            array set ::env $added
            set failed [catch {open |[list {*}[dict get $task command] 2>@1] r} pipe]
            foreach name [dict keys $added] {
                if {[dict exists $saved $name]} {
                    set ::env($name) [dict get $saved $name]
                } else {
                    unset ::env($name)
                }
            }
            if {$failed} {
                error "could not start $key: $pipe"
            }
            fconfigure $pipe -blocking 0
            fileevent $pipe readable [list pool::finished $pipe $key]
            incr running
        }
        vwait pool::running
    }

    set results [dict create]
    foreach key [dict keys $tasks] {
        set failed [expr {[info exists outputs($key,failed)] ? $outputs($key,failed) : ""}]
        dict set results $key [dict create output $outputs($key) seconds $outputs($key,seconds) failed $failed]
    }
    return $results
}
