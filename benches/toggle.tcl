source [file join [file dirname [file normalize [info script]]] lib toggle.tcl]

proc toggle::main {arguments} {
    variable points {}
    if {[llength $arguments] != 1} {
        error "one cell, not [llength $arguments]: $arguments"
    }
    lassign [ngspice::bench_env] dir header netlist
    set setup [setup $netlist [lindex $arguments 0]]
    ngspice::setup $dir $header

    set log [open [file join $dir toggle.csv] w]
    puts $log "ghz,pass,swing_v,reason"
    set evaluate [list apply {{setup dir header netlist log ghz} {
        upvar #0 toggle::points points
        set result [toggle::point $setup $dir $header $netlist $ghz]
        dict set points [format %.4f $ghz] $result
        dict with result {
            puts $log [join [list [format %.4f $ghz] $pass [format %.6f $swing] "\"$reason\""] ,]
            puts stderr "toggle: [format %.4f $ghz] GHz [expr {$pass ? "passes" : "fails"}], [format %.4f $swing] V, $reason"
        }
        flush $log
        return [dict get $result pass]
    }} $setup $dir $header $netlist $log]
    set found [divider::search $evaluate]
    close $log

    set toggle [dict get $found fmax]
    puts stderr "toggle: [dict get $setup cell], [dict get $setup kind], [expr {[llength [dict get $found points]] / 2}] points,\
        last step [dict get $found step] GHz, points in [file join $dir toggle.csv]"
    puts "toggle_ghz = [format %.4g $toggle]"
    if {$toggle > 0} {
        puts "swing_v = [format %.4f [dict get $points [format %.4f $toggle] swing]]"
    } else {
        puts stderr "toggle: no passing point, so no swing"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {toggle::main $argv} message]} {
        puts stderr "toggle: $message"
        exit 1
    }
}
