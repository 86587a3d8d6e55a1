namespace eval wiring {}

# capacitors of a flat extracted netlist: {node_a node_b farad}
proc wiring::capacitors {text} {
    set found {}
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set key [string tolower [lindex $words 0]]
        switch -glob -- $key {
            "" - "\\**" - "+*" { continue }
            .subckt { incr inside; continue }
            .ends { continue }
            c* {
                if {[llength $words] != 4} {
                    error "unparsed capacitor line: $line"
                }
                lassign $words name node_a node_b value
                if {![string is double -strict $value] || $value < 0} {
                    error "garbled capacitance: $line"
                }
                lappend found [list $node_a $node_b $value]
            }
        }
    }
    if {$inside == 0} {
        error "no .subckt in netlist"
    }
    return $found
}

# wiring of one net: total, to its pair complement, to everything else
proc wiring::of_net {capacitors net {complement ""}} {
    set total 0.0
    set pair 0.0
    set seen 0
    foreach capacitor $capacitors {
        lassign $capacitor node_a node_b value
        if {$node_a eq $net} {
            set other $node_b
        } elseif {$node_b eq $net} {
            set other $node_a
        } else {
            continue
        }
        incr seen
        set total [expr {$total + $value}]
        if {$complement ne "" && $other eq $complement} {
            set pair [expr {$pair + $value}]
        }
    }
    if {$seen == 0} {
        error "no wiring capacitance on net $net"
    }
    return [dict create total $total pair $pair other [expr {$total - $pair}]]
}

proc wiring::report {path pairs} {
    if {![file isfile $path]} {
        error "$path not found"
    }
    set channel [open $path r]
    set capacitors [capacitors [read $channel]]
    close $channel
    set lines [list "| Net | Total (fF) | To its complement (fF) | To other nets (fF) |" "|---|---|---|---|"]
    foreach {net complement} $pairs {
        foreach {this that} [list $net $complement $complement $net] {
            set figures [of_net $capacitors $this $that]
            lappend lines [format "| %s | %.2f | %.2f | %.2f |" $this \
                [expr {[dict get $figures total] * 1e15}] \
                [expr {[dict get $figures pair] * 1e15}] \
                [expr {[dict get $figures other] * 1e15}]]
        }
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 3 || [llength $argv] % 2 != 1} {
        puts stderr "usage: tclsh char/wiring.tcl NETLIST NET COMPLEMENT ..."
        exit 1
    }
    if {[catch {puts [wiring::report [lindex $argv 0] [lrange $argv 1 end]]} message]} {
        puts stderr "wiring: $message"
        exit 1
    }
}
