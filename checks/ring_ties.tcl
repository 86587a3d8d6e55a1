# ring tie check: every npn13G2 ring in each layout has at least the template's
# count of substrate contacts on each side
#
# usage: tclsh checks/ring_ties.tcl REPORT CELL.gds ...
# writes one line for each ring and a verdict for each layout to REPORT and
# exits 1 when a ring is short on either side, a layout holds no npn13G2, or a
# layout or a line of the counter cannot be read

namespace eval ring_ties {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
}
source [file join $ring_ties::root benches lib layout.tcl]

proc ring_ties::least {} {
    variable root
    set template [source [file join $root template slice.tcl]]
    return [dict get $template npn_ring_tie contacts]
}

# the counter's output as a list of dicts {x y left right}
proc ring_ties::parse {output} {
    set lines [split [string trim $output] \n]
    set words [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $words] != 2 || [lindex $words 0] ne "rings"
        || ![string is integer -strict [lindex $words 1]] || [lindex $words 1] < 0} {
        error "unparsed ring_ties header: [lindex $lines 0]"
    }
    set count [lindex $words 1]
    set rings {}
    foreach line [lrange $lines 1 end] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 5 || [lindex $words 0] ne "ring"} {
            error "unparsed ring_ties line: $line"
        }
        lassign $words - x y left right
        if {![string is double -strict $x] || ![string is double -strict $y]
            || ![string is integer -strict $left] || $left < 0
            || ![string is integer -strict $right] || $right < 0} {
            error "unparsed ring_ties line: $line"
        }
        lappend rings [dict create x $x y $y left $left right $right]
    }
    if {[llength $rings] != $count} {
        error "ring_ties announced $count rings and gave [llength $rings]"
    }
    return $rings
}

proc ring_ties::count {gds} {
    variable here
    return [parse [layout::run [file join $here ring_ties.py] $gds]]
}

# report lines and the count of short rings of one layout; the last line is the
# verdict with the least count on one side over all rings
proc ring_ties::judge {cell rings least} {
    set lines {}
    set short 0
    set worst {}
    foreach ring $rings {
        dict with ring {
            set verdict ok
            if {$left < $least || $right < $least} {
                set verdict short
                incr short
            }
            lappend lines [format "%s npn13G2 at %.3f %.3f: left %d right %d %s" \
                $cell $x $y $left $right $verdict]
            foreach side {left right} {
                set value [set $side]
                if {$worst eq "" || $value < [lindex $worst 0]} {
                    set worst [list $value $side $x $y]
                }
            }
        }
    }
    if {![llength $rings]} {
        lappend lines "$cell: FAIL, no npn13G2 ring found"
        return [list $lines 1]
    }
    lassign $worst value side x y
    set summary [format "%d rings, least %d contacts (%s side of the ring at %.3f %.3f) against %d" \
        [llength $rings] $value $side $x $y $least]
    if {$short} {
        lappend lines "$cell: FAIL, $short of $summary"
    } else {
        lappend lines "$cell: pass, $summary"
    }
    return [list $lines $short]
}

proc ring_ties::main {report layouts} {
    set least [least]
    set text {}
    set failed 0
    foreach gds $layouts {
        set cell [file rootname [file tail $gds]]
        if {[catch {count $gds} rings]} {
            lappend text "$cell: FAIL, $rings"
            incr failed
            continue
        }
        lassign [judge $cell $rings $least] lines short
        lappend text {*}$lines
        if {$short} {
            incr failed
        }
    }
    if {![llength $layouts]} {
        set verdict "RING TIES FAIL: no layout given"
        incr failed
    } elseif {$failed} {
        set verdict "RING TIES FAIL: $failed of [llength $layouts] layouts"
    } else {
        set verdict "RING TIES PASS: [llength $layouts] layouts"
    }
    lappend text $verdict
    set channel [open $report w]
    puts $channel [join $text \n]
    close $channel
    return [expr {$failed ? 1 : 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1} {
        puts stderr "usage: tclsh checks/ring_ties.tcl REPORT CELL.gds ..."
        exit 2
    }
    set status [ring_ties::main [lindex $argv 0] [lrange $argv 1 end]]
    # the verdict of each layout and every short ring
    set channel [open [lindex $argv 0] r]
    foreach line [split [string trim [read $channel]] \n] {
        if {![string match "* ok" $line]} {
            puts $line
        }
    }
    close $channel
    exit $status
}
