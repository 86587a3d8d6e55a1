source [file join [file dirname [file normalize [info script]]] lib divider.tcl]

# one figure for each divider, under a line that names it
proc divider::selfosc_main {arguments} {
    set cells [cells $arguments]
    lassign [ngspice::bench_env] dir header netlist
    set setups [lmap cell $cells {setup $netlist $cell}]
    ngspice::setup $dir $header
    foreach setup $setups {
        set frequency [free_run $setup $dir $header $netlist]
        puts "div_selfosc: [dict get $setup cell] through [dict get $setup follower], [dict get $setup load] load"
        puts "fosc_ghz = [format %.4g [expr {$frequency / 1e9}]]"
        flush stdout
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {divider::selfosc_main $argv} message]} {
        puts stderr "div_selfosc: $message"
        exit 1
    }
}
