source [file join [file dirname [file normalize [info script]]] lib divider.tcl]

proc divider::selfosc_main {} {
    lassign [ngspice::bench_env] dir header netlist
    ngspice::setup $dir $header
    set frequency [free_run $dir $header $netlist]
    puts "fosc_ghz = [format %.4g [expr {$frequency / 1e9}]]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch divider::selfosc_main message]} {
        puts stderr "div_selfosc: $message"
        exit 1
    }
}
