# tclsh char/liberty.tcl CORNER OUTDIR RESULT...

namespace eval liberty {
    variable here [file dirname [file normalize [info script]]]
}
source [file join $liberty::here config.tcl]
source [file join $liberty::here measure.tcl]

proc liberty::number {value} {
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "garbled figure: $value"
    }
    set text [format %.5g $value]
    return [expr {$text eq "-0" ? "0" : $text}]
}

proc liberty::quoted_list {values} {
    return "\"[join [lmap value $values {number $value}] {, }]\""
}

# a table group with its own indices
proc liberty::table {indent name template first second rows} {
    if {[llength $rows] != [llength $first]} {
        error "$name has [llength $rows] rows for [llength $first] index points"
    }
    foreach row $rows {
        if {[llength $row] != [llength $second]} {
            error "$name has a row of [llength $row] values for [llength $second] index points"
        }
    }
    set pad [string repeat " " $indent]
    set lines [list "$pad$name ($template) \{" \
        "$pad  index_1 ([quoted_list $first]);" \
        "$pad  index_2 ([quoted_list $second]);" \
        "$pad  values ( \\"]
    set last [expr {[llength $rows] - 1}]
    set index 0
    foreach row $rows {
        set end [expr {$index == $last ? " \\" : ", \\"}]
        lappend lines "$pad    [quoted_list $row]$end"
        incr index
    }
    lappend lines "$pad  );" "$pad\}"
    return $lines
}

# every slew of a table must be positive
proc liberty::check_slews {name rows} {
    foreach row $rows {
        foreach value $row {
            if {$value <= 0} {
                error "$name holds a slew of $value ps"
            }
        }
    }
}

# the SIZE inside the cell's own MACRO group, which may not be the file's first
proc liberty::lef_area {path cell} {
    set text [ngspice::slurp $path]
    set start [string first "MACRO $cell\n" $text]
    set end [string first "END $cell\n" $text $start]
    if {$start < 0 || $end < 0
        || ![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} [string range $text $start $end] -> width height]} {
        error "no SIZE for $cell in $path"
    }
    return [expr {$width * $height}]
}

# results of every part of one cell, merged
proc liberty::merge {results} {
    set cells [dict create]
    foreach result $results {
        set cell [dict get $result cell]
        if {![dict exists $cells $cell]} {
            dict set cells $cell [dict create arcs {} constraints {} leakage {} capacitance {}]
        }
        dict with cells $cell {
            lappend arcs {*}[dict get $result arcs]
            lappend constraints {*}[dict get $result constraints]
            lappend leakage {*}[dict get $result leakage]
            set capacitance [dict merge $capacitance [dict get $result capacitance]]
        }
        foreach key {slews loads constraint_slews bias} {
            if {[dict exists $result $key]} {
                dict set cells $cell $key [dict get $result $key]
            }
        }
    }
    return $cells
}

proc liberty::clock_pin {plan} {
    switch -- [dict get $plan kind] {
        latch {return [dict get $plan enable]}
        divider {return [dict get $plan clock]}
        default {return ""}
    }
}

# function of each output pin; the divider's master follows the slave while
# the clock is high and its complement while the clock is low
proc liberty::functions {plan} {
    set functions [dict create]
    switch -- [dict get $plan kind] {
        latch {
            lassign [lindex [dict get $plan outputs] 0] true false
            dict set functions $true IQ
            dict set functions $false IQN
        }
        divider {
            set clock [dict get $plan clock]
            lassign [dict get $plan rising] true false
            dict set functions $true IQ
            dict set functions $false IQN
            lassign [dict get $plan falling] true false
            dict set functions $true "($clock & IQ) | (!$clock & IQN)"
            dict set functions $false "($clock & IQN) | (!$clock & IQ)"
        }
        default {
            foreach input [dict get $plan pairs] output [dict get $plan outputs] {
                foreach wire $input pin $output {
                    dict set functions $pin $wire
                }
            }
        }
    }
    return $functions
}

proc liberty::cell_lines {cell data plan area} {
    set slews [dict get $data slews]
    set loads [dict get $data loads]
    set leakage [dict get $data leakage]
    if {[llength $leakage] == 0} {
        error "$cell has no leakage states"
    }
    set lines [list "  cell ($cell) \{" "    area : [number $area];" \
        "    cell_leakage_power : [number [measure::largest [lmap state $leakage {lindex $state 1}]]];"]
    foreach state $leakage {
        lassign $state when value
        lappend lines "    leakage_power () \{" "      when : \"$when\";" \
            "      value : [number $value];" "    \}"
    }
    lappend lines "    pg_pin (VCC) \{" "      voltage_name : VCC;" "      pg_type : primary_power;" "    \}" \
        "    pg_pin (VEE) \{" "      voltage_name : VEE;" "      pg_type : primary_ground;" "    \}"
    switch -- [dict get $plan kind] {
        latch {
            lappend lines "    latch (IQ, IQN) \{" \
                "      enable : \"[dict get $plan enable]\";" \
                "      data_in : \"[dict get $plan data]\";" "    \}"
        }
        divider {
            lappend lines "    ff (IQ, IQN) \{" \
                "      clocked_on : \"[dict get $plan clock]\";" \
                "      next_state : \"IQN\";" "    \}"
        }
    }

    # bias pins are no signal and carry no capacitance
    foreach pin [dict keys [dict get $data bias]] {
        lappend lines "    pin ($pin) \{" "      direction : input;" "    \}"
    }

    # inputs with their checks
    foreach pair [dict get $plan pairs] {
        foreach pin $pair {
            if {![dict exists $data capacitance $pin]} {
                error "$cell: no capacitance for $pin"
            }
            lappend lines "    pin ($pin) \{" "      direction : input;"
            if {$pin eq [clock_pin $plan]} {
                lappend lines "      clock : true;"
            }
            lappend lines "      capacitance : [number [dict get $data capacitance $pin]];" \
                "      related_power_pin : VCC;" "      related_ground_pin : VEE;"
            foreach check [dict get $data constraints] {
                if {[dict get $check pin] ne $pin} continue
                set constraint_slews [dict get $data constraint_slews]
                lappend lines "      timing () \{" \
                    "        related_pin : \"[dict get $check related]\";" \
                    "        timing_type : [dict get $check type];"
                foreach name {rise_constraint fall_constraint} {
                    lappend lines {*}[table 8 $name constraint $constraint_slews $constraint_slews \
                        [dict get $check $name]]
                }
                lappend lines "      \}"
            }
            lappend lines "    \}"
        }
    }

    # outputs with their arcs and energies
    set functions [functions $plan]
    foreach pair [dict get $plan outputs] {
        foreach pin $pair {
            set arcs [lmap arc [dict get $data arcs] {
                expr {[dict get $arc pin] eq $pin ? $arc : [continue]}
            }]
            if {[llength $arcs] == 0} {
                error "$cell: no arc to $pin"
            }
            lappend lines "    pin ($pin) \{" "      direction : output;" \
                "      function : \"[dict get $functions $pin]\";" \
                "      max_capacitance : [number [lindex $loads end]];" \
                "      related_power_pin : VCC;" "      related_ground_pin : VEE;"
            foreach arc $arcs {
                lappend lines "      timing () \{" \
                    "        related_pin : \"[dict get $arc related]\";" \
                    "        timing_sense : [dict get $arc sense];" \
                    "        timing_type : [dict get $arc type];"
                foreach name {cell_rise rise_transition cell_fall fall_transition} {
                    if {[string match *transition $name]} {
                        check_slews "$cell $pin [dict get $arc related] $name" [dict get $arc $name]
                    }
                    lappend lines {*}[table 8 $name delay $slews $loads [dict get $arc $name]]
                }
                lappend lines "      \}"
            }
            foreach arc $arcs {
                lappend lines "      internal_power () \{" \
                    "        related_pin : \"[dict get $arc related]\";"
                foreach name {rise_power fall_power} {
                    lappend lines {*}[table 8 $name energy $slews $loads [dict get $arc $name]]
                }
                lappend lines "      \}"
            }
            lappend lines "    \}"
        }
    }
    lappend lines "  \}"
    return $lines
}

proc liberty::write {root corner_name results} {
    variable here
    set corners [config::corners [ngspice::slurp [file join $root signoff cml.limits.toml]] cml.limits.toml]
    if {![dict exists $corners $corner_name]} {
        error "no corner $corner_name in signoff/cml.limits.toml"
    }
    set corner [dict get $corners $corner_name]
    set name [config::library cml $corner]
    set plans [source [file join $here cells.tcl]]
    set cells [merge $results]

    # one size of table for every cell
    set grids [lsort -unique [lmap cell [dict keys $cells] {
        list [dict get $cells $cell slews] [dict get $cells $cell loads]
    }]]
    if {[llength $grids] != 1} {
        error "cells differ in their table grids"
    }

    set lines [list "/* generated by char/liberty.tcl from ngspice runs on build/extracted */" \
        "library ($name) \{" \
        "  delay_model : table_lookup;" \
        "  time_unit : \"1ps\";" \
        "  voltage_unit : \"1V\";" \
        "  current_unit : \"1mA\";" \
        "  leakage_power_unit : \"1uW\";" \
        "  capacitive_load_unit (1, ff);" \
        "  pulling_resistance_unit : \"1kohm\";" \
        "  nom_process : 1;" \
        "  nom_temperature : [number [dict get $corner temp]];" \
        "  nom_voltage : [number [dict get $corner vdd]];" \
        "  input_threshold_pct_rise : 50;" \
        "  input_threshold_pct_fall : 50;" \
        "  output_threshold_pct_rise : 50;" \
        "  output_threshold_pct_fall : 50;" \
        "  slew_lower_threshold_pct_rise : 20;" \
        "  slew_lower_threshold_pct_fall : 20;" \
        "  slew_upper_threshold_pct_rise : 80;" \
        "  slew_upper_threshold_pct_fall : 80;" \
        "  slew_derate_from_library : 1;" \
        "  default_operating_conditions : [dict get $corner name];" \
        "  operating_conditions ([dict get $corner name]) \{" \
        "    process : 1;" \
        "    voltage : [number [dict get $corner vdd]];" \
        "    temperature : [number [dict get $corner temp]];" \
        "  \}"]
    lassign [lindex $grids 0] slews loads
    set count_slews [llength $slews]
    set count_loads [llength $loads]
    lappend lines "  lu_table_template (delay) \{" \
        "    variable_1 : input_net_transition;" \
        "    variable_2 : total_output_net_capacitance;" \
        "    index_1 ([quoted_list $slews]);" \
        "    index_2 ([quoted_list $loads]);" "  \}" \
        "  power_lut_template (energy) \{" \
        "    variable_1 : input_transition_time;" \
        "    variable_2 : total_output_net_capacitance;" \
        "    index_1 ([quoted_list $slews]);" \
        "    index_2 ([quoted_list $loads]);" "  \}"
    set constraint_grids [lsort -unique [lmap cell [dict keys $cells] {
        expr {[dict exists $cells $cell constraint_slews] ? [dict get $cells $cell constraint_slews] : [continue]}
    }]]
    if {[llength $constraint_grids] > 1} {
        error "cells differ in their constraint grids"
    }
    if {[llength $constraint_grids] == 1} {
        set constraint_slews [lindex $constraint_grids 0]
        lappend lines "  lu_table_template (constraint) \{" \
            "    variable_1 : related_pin_transition;" \
            "    variable_2 : constrained_pin_transition;" \
            "    index_1 ([quoted_list $constraint_slews]);" \
            "    index_2 ([quoted_list $constraint_slews]);" "  \}"
    }

    foreach cell [lsort [dict keys $cells]] {
        if {![dict exists $plans $cell]} {
            error "$cell has no plan in char/cells.tcl"
        }
        set plan [dict get $plans $cell]
        set data [dict get $cells $cell]
        if {[dict get $plan kind] eq "latch" && [llength [dict get $data constraints]] == 0} {
            error "$cell has no setup and hold"
        }
        set area [lef_area [file join $root lef $cell.lef] $cell]
        lappend lines {*}[cell_lines $cell $data $plan $area]
    }
    lappend lines "\}"
    return [list $name [join $lines \n]]
}

# liberty text as nested groups: each is {name arguments attributes children kind}
proc liberty::parse {text {source liberty}} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\n} $text " " text
    set tokens [regexp -all -inline {"[^"]*"|[A-Za-z0-9_.+\-!&|^*']+|[(){}:;,]} $text]
    set position 0
    set groups {}
    while {$position < [llength $tokens]} {
        lappend groups [statement $tokens position $source]
    }
    set libraries [lmap group $groups {expr {[lindex $group 0] eq "library" ? $group : [continue]}}]
    if {[llength $libraries] != 1} {
        error "$source: [llength $libraries] library groups"
    }
    return [lindex $libraries 0]
}

proc liberty::statement {tokens positionName source} {
    upvar 1 $positionName position
    set name [lindex $tokens $position]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        error "$source: unexpected '$name'"
    }
    incr position
    set next [lindex $tokens $position]
    if {$next eq ":"} {
        incr position
        set value {}
        while {[lindex $tokens $position] ni {; ""}} {
            lappend value [string trim [lindex $tokens $position] \"]
            incr position
        }
        if {[lindex $tokens $position] ne ";"} {
            error "$source: attribute $name has no ';'"
        }
        incr position
        return [list $name {} [join $value " "] {} attribute]
    }
    if {$next ne "("} {
        error "$source: '$name' is followed by '$next'"
    }
    incr position
    set arguments {}
    while {[lindex $tokens $position] ne ")"} {
        set token [lindex $tokens $position]
        if {$token eq ""} {
            error "$source: '$name (' is not closed"
        }
        if {$token ne ","} {
            lappend arguments [string trim $token \"]
        }
        incr position
    }
    incr position
    set next [lindex $tokens $position]
    if {$next eq ";"} {
        incr position
        return [list $name $arguments {} {} complex]
    }
    if {$next ne "\{"} {
        error "$source: '$name (...)' is followed by '$next'"
    }
    incr position
    set attributes [dict create]
    set children {}
    while {[lindex $tokens $position] ne "\}"} {
        if {$position >= [llength $tokens]} {
            error "$source: group $name is not closed"
        }
        set child [statement $tokens position $source]
        if {[lindex $child 4] eq "attribute"} {
            dict set attributes [lindex $child 0] [lindex $child 2]
        } else {
            lappend children $child
        }
    }
    incr position
    return [list $name $arguments $attributes $children group]
}

proc liberty::children {group name {argument *}} {
    set found {}
    foreach child [lindex $group 3] {
        if {[lindex $child 0] eq $name && [string match $argument [join [lindex $child 1] ,]]} {
            lappend found $child
        }
    }
    return $found
}

proc liberty::attribute {group name} {
    set attributes [lindex $group 2]
    if {![dict exists $attributes $name]} {
        error "[lindex $group 0] ([join [lindex $group 1] ,]) has no $name"
    }
    return [dict get $attributes $name]
}

# one entry of a table group with inline indices
proc liberty::entry {table first second} {
    set values {}
    set indices {}
    foreach child [lindex $table 3] {
        switch -- [lindex $child 0] {
            index_1 - index_2 {dict set indices [lindex $child 0] [split_numbers [join [lindex $child 1] ,]]}
            values {set values [lmap row [lindex $child 1] {split_numbers $row}]}
        }
    }
    foreach key {index_1 index_2} {
        if {![dict exists $indices $key]} {
            error "[lindex $table 0] has no $key"
        }
    }
    set row [lsearch -real -exact [dict get $indices index_1] $first]
    set column [lsearch -real -exact [dict get $indices index_2] $second]
    if {$row < 0 || $column < 0} {
        error "[lindex $table 0] has no point at $first and $second"
    }
    if {[llength $values] != [llength [dict get $indices index_1]]} {
        error "[lindex $table 0] has [llength $values] rows"
    }
    set value [lindex $values $row $column]
    if {![string is double -strict $value]} {
        error "[lindex $table 0] holds a garbled value at $first and $second"
    }
    return $value
}

proc liberty::split_numbers {text} {
    set numbers [regexp -all -inline {[^,\s]+} $text]
    foreach number $numbers {
        if {![string is double -strict $number]} {
            error "garbled number $number"
        }
    }
    return $numbers
}

proc liberty::main {argv} {
    variable here
    if {[llength $argv] < 3} {
        error "usage: tclsh char/liberty.tcl CORNER OUTDIR RESULT..."
    }
    set results [lmap path [lrange $argv 2 end] {ngspice::slurp $path}]
    foreach result $results path [lrange $argv 2 end] {
        foreach key {cell corner arcs constraints leakage capacitance bias} {
            if {[catch {dict exists $result $key} present] || !$present} {
                error "$path has no $key"
            }
        }
        if {[dict get $result corner name] ne [lindex $argv 0]} {
            error "$path was run at [dict get $result corner name], not [lindex $argv 0]"
        }
    }
    lassign [write [file dirname $here] [lindex $argv 0] $results] name text
    file mkdir [lindex $argv 1]
    set channel [open [file join [lindex $argv 1] $name.lib] w]
    puts $channel $text
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {liberty::main $argv} message]} {
        puts stderr "liberty: $message"
        exit 1
    }
}
