namespace eval headroom {
    variable here [file dirname [file normalize [info script]]]
    variable model npn13g2
}
source [file join $headroom::here lib ngspice.tcl]

# a device is kept as its name, its terminals without the substrate, and its parameters
proc headroom::read_netlist {text {model ""} {terminals 4}} {
    if {$model eq ""} {
        set model $headroom::model
    }
    set joined [ngspice::join_lines $text]

    set cells [dict create]
    set cell ""
    foreach line $joined {
        set words [regexp -all -inline {\S+} $line]
        set key [string tolower [lindex $words 0]]
        if {$key eq "" || [string match {\**} $key]} {
            continue
        }
        if {$key eq ".subckt"} {
            if {$cell ne ""} {
                error "nested .subckt [lindex $words 1] in $cell"
            }
            set cell [lindex $words 1]
            if {[dict exists $cells $cell]} {
                error "cell $cell defined twice"
            }
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0} {
                    break
                }
                lappend ports $word
            }
            dict set cells $cell [dict create ports $ports devices {}]
            continue
        }
        if {$key eq ".ends"} {
            if {$cell eq ""} {
                error ".ends outside a .subckt"
            }
            set cell ""
            continue
        }
        if {[lsearch -exact [string tolower $words] $model] < 0} {
            continue
        }

        # extracted forms: XQ1 C B E S npn13g2 nx=1, X0 A B S rppd l=2u w=0.5u
        if {$cell eq "" || ![string match x* $key]
            || [string tolower [lindex $words $terminals+1]] ne $model} {
            error "unparsed $model line: $line"
        }
        if {![regexp {^[A-Za-z0-9_]+$} [lindex $words 0]]} {
            error "device name not usable as a vector: [lindex $words 0]"
        }
        set parameters [dict create]
        foreach word [lrange $words $terminals+2 end] {
            if {![regexp {^([A-Za-z_]\w*)=(\S+)$} $word -> parameter value]} {
                error "unparsed $model parameter: $line"
            }
            dict set parameters [string tolower $parameter] $value
        }
        set device [list [string tolower [lindex $words 0]] {*}[lrange $words 1 $terminals-1]]
        dict with cells $cell {
            lappend devices [linsert $device end $parameters]
        }
    }
    if {$cell ne ""} {
        error "no .ends for $cell"
    }
    if {[dict size $cells] == 0} {
        error "no .subckt in netlist"
    }
    return $cells
}

# states
proc headroom::load_states {path} {
    source $path
    if {![info exists states]} {
        error "$path sets no states"
    }
    return $states
}

# drives: {v EXPRESSION}, {cell NAME} wired by port name, or open
proc headroom::check_states {cells states} {
    foreach cell [dict keys $cells] {
        if {![dict exists $states $cell] || [dict size [dict get $states $cell]] == 0} {
            error "cell $cell has no headroom state"
        }
    }
    dict for {cell cell_states} $states {
        if {![dict exists $cells $cell]} {
            error "states name cell $cell, which is not in the netlist"
        }
        set ports [lsort [string tolower [dict get $cells $cell ports]]]
        dict for {state drive} $cell_states {
            if {[lsort [string tolower [dict keys $drive]]] ne $ports} {
                error "$cell $state drives [lsort [dict keys $drive]], ports are $ports"
            }
            dict for {port how} $drive {
                switch -- [lindex $how 0] {
                    v - open {}
                    cell {
                        if {![dict exists $cells [lindex $how 1]]} {
                            error "$cell $state: feeding cell [lindex $how 1] not in netlist"
                        }
                    }
                    default {
                        error "$cell $state: unknown drive for $port: $how"
                    }
                }
            }
        }
    }
}

# probes
proc headroom::node_term {cells cell node} {
    set node [string tolower $node]
    if {$node eq "0"} {
        return 0
    }
    if {$node in [string tolower [dict get $cells $cell ports]]} {
        return "v($node)"
    }
    return "v(xdut.$node)"
}

proc headroom::probes {cells cell} {
    set probes {}
    foreach device [dict get $cells $cell devices] {
        lassign $device name collector base emitter
        set c [node_term $cells $cell $collector]
        lappend probes $name \
            "$c - [node_term $cells $cell $emitter]" \
            "$c - [node_term $cells $cell $base]"
    }
    return $probes
}

# deck writing
proc headroom::circuit {cells cell state drive header netlist {bench headroom}} {
    set lines [list "* $bench $cell $state" ".include $header" ".include $netlist"]
    set dut_nets [string tolower [dict get $cells $cell ports]]

    # sources and feeding cells
    set feeders {}
    dict for {port how} $drive {
        set net [string tolower $port]
        switch -- [lindex $how 0] {
            v {
                lappend lines "v_$net $net 0 {[lindex $how 1]}"
            }
            cell {
                set feeder [lindex $how 1]
                if {$feeder ni $feeders} {
                    lappend feeders $feeder
                }
            }
        }
    }
    foreach feeder $feeders {
        set nets [string tolower [dict get $cells $feeder ports]]
        foreach net $nets {
            if {$net ni $dut_nets} {
                error "$cell $state: $feeder port $net has no net in the deck"
            }
        }
        lappend lines "x$feeder $nets $feeder"
    }
    lappend lines "xdut $dut_nets $cell"
    return $lines
}

proc headroom::deck {cells cell state drive header netlist} {
    set lines [circuit $cells $cell $state $drive $header $netlist]

    # operating point and prints
    lappend lines .control op
    set names {}
    foreach {name vce vbc} [probes $cells $cell] {
        lappend lines "let vce_$name = $vce" "let vbc_$name = $vbc" \
            "print vce_$name vbc_$name"
        lappend names vce_$name vbc_$name
    }
    lappend lines .endc .end
    return [list [join $lines \n] $names]
}

# model limits
proc headroom::model_limits {text} {
    variable model
    set pattern "(?wi)^\\s*\\.subckt\\s+$model\\s.*?^\\s*\\.ends"
    if {![regexp $pattern $text block]} {
        error "no .subckt $model in the hbt model file"
    }
    set limits {}
    foreach name {vce_max vbc_max} {
        if {![regexp -nocase "\\m$name\\s*=\\s*(\\S+)" $block -> value]
            || ![string is double -strict $value]} {
            error "no $name for $model in the hbt model file"
        }
        dict set limits $name $value
    }
    return $limits
}

proc headroom::verdict {vce vbc limits} {
    if {$vce > [dict get $limits vce_max] || $vbc > [dict get $limits vbc_max]} {
        return over
    }
    return ok
}

proc headroom::largest {rows key} {
    variable model
    if {[llength $rows] == 0} {
        error "no $model devices simulated"
    }
    set best [dict get [lindex $rows 0] $key]
    foreach row $rows {
        set best [expr {max($best, [dict get $row $key])}]
    }
    return $best
}

# simulation
proc headroom::simulate {dir header netlist states limits} {
    set cells [read_netlist [ngspice::slurp $netlist]]
    check_states $cells $states
    set rows {}
    dict for {cell cell_states} $states {
        dict for {state drive} $cell_states {
            lassign [deck $cells $cell $state $drive $header $netlist] text names
            set path [file join $dir $cell.$state.spice]
            set channel [open $path w]
            puts $channel $text
            close $channel

            set values [ngspice::values [ngspice::run $dir [file tail $path]] $names]
            foreach device [dict get $cells $cell devices] {
                set name [lindex $device 0]
                set vce [dict get $values vce_$name]
                set vbc [dict get $values vbc_$name]
                lappend rows [dict create cell $cell state $state device $name \
                    vce $vce vbc $vbc \
                    vce_max [dict get $limits vce_max] vbc_max [dict get $limits vbc_max] \
                    verdict [verdict $vce $vbc $limits]]
            }
        }
    }
    return $rows
}

proc headroom::write_csv {path rows} {
    set channel [open $path w]
    puts $channel "cell,state,device,vce_v,vbc_v,vce_max_v,vbc_max_v,verdict"
    foreach row $rows {
        dict with row {
            puts $channel [join [list $cell $state $device $vce $vbc $vce_max $vbc_max $verdict] ,]
        }
    }
    close $channel
}

proc headroom::main {} {
    variable here
    lassign [ngspice::bench_env] dir header netlist

    set models [ngspice::kit_models [ngspice::slurp $header]]
    set limits [model_limits [ngspice::slurp [file join $models sg13g2_hbt_mod.lib]]]
    ngspice::setup $dir $header

    set states [load_states [file join $here headroom_states.tcl]]
    set rows [simulate $dir $header $netlist $states $limits]
    write_csv [file join $dir headroom.csv] $rows
    puts stderr "headroom: [llength $rows] device states in [file join $dir headroom.csv]"

    puts "vce_max_v = [format %.4f [largest $rows vce]]"
    puts "vbc_max_v = [format %.4f [largest $rows vbc]]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch headroom::main message]} {
        puts stderr "headroom: $message"
        exit 1
    }
}
