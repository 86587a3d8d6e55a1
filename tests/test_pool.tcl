source [file join $root benches lib pool.tcl]

# a child that records how many of its kind run beside it
proc pool_child {dir name seconds {status 0}} {
    set script [write_file [file join $dir $name.tcl] [string map [list @DIR@ $dir @NAME@ $name @MS@ [expr {int($seconds * 1000)}] @STATUS@ $status] {
        set mark [file join @DIR@ running.@NAME@]
        close [open $mark w]
        set beside [llength [glob -directory @DIR@ running.*]]
        after @MS@
        file delete $mark
        puts "@NAME@ $beside $::env(POOL_WORD)"
        exit @STATUS@
    }]]
    return [dict create command [list [info nameofexecutable] $script] env [list POOL_WORD $name-word]]
}

case pool_runs_every_task_with_its_environment {
    set dir [fresh_dir pool_every]
    set tasks [dict create]
    foreach name {a b c} {
        dict set tasks $name [pool_child $dir $name 0.1]
    }
    set results [pool::run 3 $tasks]
    check {[dict keys $results] eq {a b c}}
    foreach name {a b c} {
        check {[lindex [dict get $results $name output] 2] eq "$name-word"}
        check {[dict get $results $name failed] eq ""}
    }
    check {![info exists ::env(POOL_WORD)]}
}

case pool_holds_the_count_of_jobs {
    set dir [fresh_dir pool_count]
    set tasks [dict create]
    foreach name {a b c d e} {
        dict set tasks $name [pool_child $dir $name 0.3]
    }
    set beside {}
    dict for {name result} [pool::run 2 $tasks] {
        lappend beside [lindex [dict get $result output] 1]
    }
    check {[tcl::mathfunc::max {*}$beside] == 2} "beside: $beside"
}

case pool_reports_a_failed_child {
    set dir [fresh_dir pool_failed]
    set results [pool::run 2 [dict create good [pool_child $dir good 0] bad [pool_child $dir bad 0 3]]]
    check {[dict get $results good failed] eq ""}
    check {[dict get $results bad failed] ne ""}
    check {[string match "bad *" [dict get $results bad output]]}
}

case pool_refuses_a_garbled_count {
    raises {pool::run 0 {}} "jobs must be*"
    raises {pool::run two {}} "jobs must be*"
}

case pool_refuses_a_missing_program {
    raises {pool::run 1 [dict create x [dict create command [list /nonexistent/program]]]} "could not start x*"
}
