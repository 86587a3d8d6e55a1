proc fail {message} {
    puts stderr "netlist.tcl: $message"
    exit 1
}

proc symbol_ports {symbol} {
    set channel [open $symbol r]
    set text [read $channel]
    close $channel
    set pins {}
    set index 0
    foreach line [split $text \n] {
        if {![regexp {^B\s+5\s+\S+\s+\S+\s+\S+\s+\S+\s+\{(.*)\}\s*$} $line -> attributes]} {
            continue
        }
        if {![regexp {(?:^|\s)name=(\S+)} $attributes -> name]} {
            continue
        }
        set number $index
        regexp {(?:^|\s)sim_pinnumber=(\d+)} $attributes -> number
        lappend pins [list $number $index $name]
        incr index
    }
    set ports {}
    foreach pin [lsort -integer -index 0 [lsort -integer -index 1 $pins]] {
        lappend ports [lindex $pin 2]
    }
    return $ports
}

proc make_folder {folder} {
    if {[catch {file mkdir $folder} message] && ![file isdirectory $folder]} {
        fail "cannot create $folder: $message"
    }
}

if {[llength $argv] != 2} {
    fail "usage: tclsh xschem/netlist.tcl CELL OUTDIR"
}
lassign $argv cell outdir
if {![regexp {^[A-Za-z0-9_]+$} $cell]} {
    fail "bad cell name '$cell'"
}

set xschem_dir [file dirname [file normalize [info script]]]
set schematic [file join $xschem_dir $cell.sch]
set symbol [file join $xschem_dir $cell.sym]
set rcfile [file join $xschem_dir xschemrc]
foreach required [list $schematic $symbol $rcfile] {
    if {![file isfile $required]} {
        fail "$required not found"
    }
}
set ports [symbol_ports $symbol]
if {[llength $ports] == 0} {
    fail "no pins in $symbol"
}

# folders
if {![info exists env(HOME)] || $env(HOME) eq {}} {
    fail "HOME is not set"
}
make_folder [file join $env(HOME) .xschem]
set outdir [file normalize $outdir]
make_folder $outdir
set netlist [file join $outdir $cell.spice]

# xschem writes scratch files next to its netlist, so each run gets a private folder
set workdir [file join $outdir .netlist_${cell}_[pid]_[clock clicks]]
make_folder $workdir

# run xschem
set command [list xschem -n -s -q -x -r --rcfile $rcfile \
    --tcl {set undo_type memory; set top_is_subckt 1} \
    -o $workdir -N $cell.spice $schematic]
set status [catch {exec {*}$command </dev/null 2>@1} output]
set raw [file join $workdir $cell.spice]
if {$status} {
    file delete -force $workdir
    fail "xschem failed on $cell:\n$output"
}

# xschem exits 0 on most errors, so its log is checked too
foreach pattern {{Tcl_AppInit\(\) error} {Symbol not found} {unable to open file}} {
    if {[regexp $pattern $output]} {
        file delete -force $workdir
        fail "xschem reported an error on $cell:\n$output"
    }
}
if {![file isfile $raw]} {
    file delete -force $workdir
    fail "xschem wrote no netlist for $cell:\n$output"
}
set channel [open $raw r]
set text [read $channel]
close $channel
file delete -force $workdir

# clean up and check
set relative [file join [file tail $xschem_dir] $cell.sch]
set lines {}
set subckt_lines {}
set ends_count 0
foreach line [split $text \n] {
    if {[string trim $line] eq {}} {
        continue
    }
    if {[regexp -nocase {^\.end\s*$} $line]} {
        continue
    }
    if {[string match {\*\* sch_path:*} $line]} {
        set line "** sch_path: $relative"
    }
    if {[string match {*IS MISSING*} $line]} {
        fail "missing symbol in $cell: $line"
    }
    if {[regexp -nocase {^\.subckt\s} $line]} {
        lappend subckt_lines $line
    } elseif {[regexp -nocase {^\.ends\s*$} $line]} {
        incr ends_count
    } elseif {[string index $line 0] eq "."} {
        fail "unexpected control line in $cell: $line"
    }
    lappend lines $line
}
if {[llength $subckt_lines] != 1 || $ends_count != 1} {
    fail "expected one .subckt and one .ends in $cell, found [llength $subckt_lines] and $ends_count"
}
set expected [list .subckt $cell {*}$ports]
set found [regexp -all -inline {\S+} [lindex $subckt_lines 0]]
if {$found ne $expected} {
    fail "port mismatch in $cell:\n  expected: $expected\n  found:    $found"
}

# atomic write
set partial $netlist.[pid].partial
set channel [open $partial w]
puts $channel [join $lines \n]
close $channel
file rename -force $partial $netlist
puts $netlist
