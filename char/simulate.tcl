namespace eval simulate {
    variable here [file dirname [file normalize [info script]]]
    variable options "method=gear reltol=1e-4 abstol=1e-12 vntol=1e-7"
}
source [file join $simulate::here config.tcl]
source [file join $simulate::here wave.tcl]
source [file join [file dirname $simulate::here] benches lib ngspice.tcl]

# everything a deck of one cell at one corner needs
proc simulate::context {root cell corner_name plan} {
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set corners [config::corners [ngspice::slurp [file join $root signoff cml.limits.toml]] cml.limits.toml]
    if {![dict exists $corners $corner_name]} {
        error "no corner $corner_name in signoff/cml.limits.toml"
    }
    set corner [dict get $corners $corner_name]
    set vdd [dict get $corner vdd]
    set settings [config::cell [ngspice::slurp [file join $root signoff cml.toml]] $cell cml.toml]

    set netlists [list [file join $root build extracted $cell.spice]]
    set fixture ""
    if {[dict exists $settings fixture] && [dict get $settings fixture] ne ""} {
        lassign [fixture_line [dict get $settings fixture]] fixture subcircuit
        lappend netlists [file join $root build extracted $subcircuit.spice]
    }
    foreach path $netlists {
        if {![file isfile $path]} {
            error "no extracted netlist $path"
        }
    }

    set levels [dict create]
    dict for {pin pair} [dict get $settings levels] {
        dict set levels $pin [lmap expression $pair {config::level $expression $vdd}]
    }
    set bias [expr {[dict exists $settings bias] ? [dict get $settings bias] : {}}]
    set start [dict create]
    if {[dict exists $settings start]} {
        dict for {net expression} [dict get $settings start] {
            dict set start $net [config::level $expression $vdd]
        }
    }
    return [dict create cell $cell corner $corner vdd $vdd \
        header [config::header $corner $models] osdi [file join $models .. osdi] \
        netlists $netlists fixture $fixture ports [dict get $settings ports] \
        levels $levels bias $bias start $start plan $plan]
}

# the fixture gets a supply of its own, so that the cell's current is measured alone
proc simulate::fixture_line {line} {
    set words [string tolower [regexp -all -inline {\S+} $line]]
    if {[llength $words] < 3 || ![string match x* [lindex $words 0]]} {
        error "fixture is not one subcircuit instance: $line"
    }
    set nodes [lmap word [lrange $words 1 end-1] {
        expr {$word eq "vcc" ? "vcc_fixture" : $word}
    }]
    return [list "[lindex $words 0] [join $nodes] [lindex $words end]" [lindex $words end]]
}

# a pair's wires as pwl points (ps, V): edges are {crossing value} with value 1 or 0
proc simulate::pair_pwl {low high initial edges ramp} {
    set value [expr {$initial ? $high : $low}]
    set points [list 0 $value]
    set last 0
    foreach edge $edges {
        lassign $edge crossing state
        set start [expr {$crossing - $ramp / 2.0}]
        if {$start <= $last} {
            error "edges at $crossing ps overlap or start before 0"
        }
        set target [expr {$state ? $high : $low}]
        lappend points $start $value [expr {$crossing + $ramp / 2.0}] $target
        set value $target
        set last [expr {$crossing + $ramp / 2.0}]
    }
    set complement {}
    foreach {time volts} $points {
        lappend complement $time [expr {$low + $high - $volts}]
    }
    return [list $points $complement]
}

proc simulate::pwl_seconds {points} {
    set words {}
    foreach {time volts} $points {
        lappend words [format %.6g [expr {$time * 1e-12}]] [format %.6g $volts]
    }
    lappend words 1 [lindex $points end]
    return $words
}

# a run: drives {PIN {initial EDGES ramp}} on true wires, load in fF, stop in ps
proc simulate::deck {context name runs {nodeset ""}} {
    dict with context {}
    set lines [list "* characterisation of $cell at [dict get $corner name]: $name" {*}$header]
    foreach path $netlists {
        lappend lines ".include $path"
    }
    set nets [string tolower $ports]
    lappend lines "xdut [join $nets] $cell" "vvcc vcc 0 $vdd" "vvee vee 0 0"
    if {$fixture ne ""} {
        lappend lines $fixture "vvcc_fixture vcc_fixture 0 $vdd"
    }

    # an open bias pin holds only capacitors, which leaves the operating point singular
    dict for {pin how} $bias {
        if {$how eq "open"} {
            lappend lines "ropen_[string tolower $pin] [string tolower $pin] 0 1e12"
        }
    }

    set vectors {}
    foreach pair [dict get $plan pairs] {
        lassign $pair wire complement
        if {![dict exists $levels $wire]} {
            error "$cell: $wire has no levels in signoff/cml.toml"
        }
        foreach net [list $wire $complement] {
            lappend lines "v[string tolower $net] [string tolower $net] 0 pwl(0 0 1 0)"
        }
        lappend vectors "v([string tolower $wire])" "v([string tolower $complement])" \
            "i(v[string tolower $wire])" "i(v[string tolower $complement])"
    }
    foreach pair [dict get $plan outputs] {
        foreach net $pair {
            lappend lines "cload_[string tolower $net] [string tolower $net] 0 1f"
            lappend vectors "v([string tolower $net])"
        }
    }
    lappend vectors "i(vvcc)"
    if {$nodeset ne ""} {
        lappend lines ".include $nodeset"
    }

    # a cell with no reset starts every transient from its stated nets
    if {[dict exists $context start]} {
        dict for {net volts} $start {
            lappend lines ".ic v([string tolower $net])=[format %.6g $volts]"
        }
    }
    lappend lines ".option $::simulate::options" .control "set wr_singlescale" "set wr_vecnames" \
        "save [join $vectors]"

    set index 0
    foreach run $runs {
        set drives [dict get $run drives]
        foreach pair [dict get $plan pairs] {
            lassign $pair wire complement
            if {![dict exists $drives $wire]} {
                error "$name run $index does not drive $wire"
            }
            lassign [dict get $drives $wire] initial edges ramp
            lassign [dict get $levels $wire] low high
            lassign [pair_pwl $low $high $initial $edges $ramp] true false
            lappend lines "alter @v[string tolower $wire]\[pwl\] = \[ [pwl_seconds $true] \]" \
                "alter @v[string tolower $complement]\[pwl\] = \[ [pwl_seconds $false] \]"
        }
        foreach pair [dict get $plan outputs] {
            foreach net $pair {
                lappend lines "alter cload_[string tolower $net] = [format %.6g [expr {[dict get $run load] * 1e-15}]]"
            }
        }
        if {![dict exists $run stop]} {
            lappend lines op "wrnodev $name.nodes"
            incr index
            continue
        }
        set stop [dict get $run stop]
        set step [dict get $run step]
        lappend lines "tran [format %.6g [expr {$step * 1e-12}]] [format %.6g [expr {$stop * 1e-12}]] 0 [format %.6g [expr {$step * 1e-12}]]" \
            "wrdata $name.$index.txt [join $vectors]" "destroy all"
        incr index
    }
    lappend lines quit .endc .end
    return [join $lines \n]
}

# node voltages of an operating point as nodesets; without them the latch with
# its bias cell needs gmin stepping, about a thousand iterations for every run
proc simulate::nodeset {log path} {
    set lines {}
    foreach line [split $log \n] {
        if {[regexp {^\.ic\s+(v\([^)]+\))\s*=\s*(\S+)\s*$} $line -> node value]} {
            if {![string is double -strict $value]} {
                error "garbled operating point line: $line"
            }
            lappend lines ".nodeset $node=$value"
        } elseif {[regexp {^\.ic} $line]} {
            error "unparsed operating point line: $line"
        }
    }
    if {[llength $lines] == 0} {
        error "no node voltages in the operating point"
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# run a group of transients in one ngspice and read their waveforms: times in ps,
# v(net) as net and the current of source vnet as i(net)
proc simulate::run {context dir name runs} {
    file mkdir $dir
    if {![file exists [file join $dir .spiceinit]]} {
        ngspice::spiceinit $dir [dict get $context osdi]
    }
    foreach stale [glob -nocomplain -directory $dir $name.*.txt] {
        file delete $stale
    }

    # operating point at the first run's start
    set start [dict remove [lindex $runs 0] stop]
    set channel [open [file join $dir $name.op.sp] w]
    puts $channel [deck $context $name.op [list $start]]
    close $channel
    file delete [file join $dir $name.op.nodes]
    ngspice::run $dir $name.op.sp
    nodeset [ngspice::slurp [file join $dir $name.op.nodes]] [file join $dir $name.nodeset]

    set channel [open [file join $dir $name.sp] w]
    puts $channel [deck $context $name $runs $name.nodeset]
    close $channel
    ngspice::run $dir $name.sp

    # waveforms
    set waves {}
    for {set index 0} {$index < [llength $runs]} {incr index} {
        set raw [wave::load [file join $dir $name.$index.txt]]
        set wave [dict create]
        dict for {vector values} $raw {
            if {$vector eq "time"} {
                set values [lmap t $values {expr {$t * 1e12}}]
            }
            regsub {^v\((.*)\)$} $vector {\1} vector
            regsub {^i\(v(.*)\)$} $vector {i(\1)} vector
            dict set wave $vector $values
        }
        lappend waves $wave
    }
    return $waves
}
