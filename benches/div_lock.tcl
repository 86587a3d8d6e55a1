source [file join [file dirname [file normalize [info script]]] lib divider.tcl]

namespace eval divider {
    variable lock_ghz 58
}

# time-weighted mean of a trace between from and to, linear between
# samples; times in s
proc divider::window_mean {times values from to} {
    set area 0.0
    set covered 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        set a [expr {max($t0, $from)}]
        set b [expr {min($t1, $to)}]
        if {$b <= $a} {
            continue
        }
        set slope [expr {($v1 - $v0) / ($t1 - $t0)}]
        set va [expr {$v0 + $slope * ($a - $t0)}]
        set vb [expr {$v0 + $slope * ($b - $t0)}]
        set area [expr {$area + 0.5 * ($va + $vb) * ($b - $a)}]
        set covered [expr {$covered + $b - $a}]
    }
    if {$to <= $from || $covered < ($to - $from) * (1 - 1e-9)} {
        error "the trace does not cover the window from $from s to $to s"
    }
    return [expr {$area / ($to - $from)}]
}

# mean of the differential output over the judged window of a point, in V
proc divider::output_offset {dir ghz} {
    variable judged_periods
    lassign [point_times $ghz] period start stop step
    set trace [read_trace [file join $dir [point_name $ghz].txt] $stop $step]
    return [window_mean [column $trace time] [column $trace output] $start [expr {$start + $judged_periods * $period}]]
}

# one point of div_sweep's deck at the divider's own load; the search for
# the datasheet passes other frequencies as a second argument
proc divider::lock_main {arguments} {
    variable lock_ghz
    if {[llength $arguments] ni {1 2}} {
        error "usage: div_lock.tcl CELL ?GHZ?"
    }
    lassign $arguments cell ghz
    if {$ghz eq ""} {
        set ghz $lock_ghz
    }
    if {![string is double -strict $ghz] || $ghz <= 0} {
        error "garbled frequency $ghz"
    }
    lassign [ngspice::bench_env] dir header netlist
    set setup [setup $netlist $cell]
    ngspice::setup $dir $header

    set result [point $setup $dir $header $netlist $ghz]
    set offset [output_offset $dir $ghz]
    puts stderr "div_lock: $cell through [dict get $setup follower], [dict get $setup load] load,\
        at $ghz GHz: [dict get $result reason]"
    puts "locked = [dict get $result pass]"
    puts "ghz = $ghz"

    # mismatch moves the output's mean off zero, so this shows that a sample acts
    puts "offset_mv = [format %.4f [expr {$offset * 1e3}]]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {divider::lock_main $argv} message]} {
        puts stderr "div_lock: $message"
        exit 1
    }
}
