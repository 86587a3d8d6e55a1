namespace eval config {
    variable corner_keys {name process res cap hbt vdd temp}
}
source [file join [file dirname [file dirname [file normalize [info script]]]] benches lib ngspice.tcl]

# toml values of the forms the signoff files use: strings, numbers,
# booleans, arrays and inline tables, one line each
proc config::value {text source} {
    set rest [string trim $text]
    set value [take_value rest $source]
    if {[string trim $rest] ne ""} {
        error "$source: garbled value: $text"
    }
    return $value
}

proc config::take_value {restName source} {
    upvar 1 $restName rest
    set rest [string trimleft $rest]
    switch -- [string index $rest 0] {
        \" {
            if {![regexp {^"([^"]*)"(.*)$} $rest -> text rest]} {
                error "$source: unterminated string: $rest"
            }
            return $text
        }
        \[ {
            set rest [string range $rest 1 end]
            set items {}
            while 1 {
                set rest [string trimleft $rest]
                if {[string index $rest 0] eq "\]"} {
                    set rest [string range $rest 1 end]
                    return $items
                }
                lappend items [take_value rest $source]
                set rest [string trimleft $rest]
                if {[string index $rest 0] eq ","} {
                    set rest [string range $rest 1 end]
                } elseif {[string index $rest 0] ne "\]"} {
                    error "$source: garbled array near: $rest"
                }
            }
        }
        \{ {
            set rest [string range $rest 1 end]
            set table [dict create]
            while 1 {
                set rest [string trimleft $rest]
                if {[string index $rest 0] eq "\}"} {
                    set rest [string range $rest 1 end]
                    return $table
                }
                if {![regexp {^([A-Za-z0-9_]+|"[^"]*")\s*=(.*)$} $rest -> key rest]} {
                    error "$source: garbled inline table near: $rest"
                }
                dict set table [string trim $key \"] [take_value rest $source]
                set rest [string trimleft $rest]
                if {[string index $rest 0] eq ","} {
                    set rest [string range $rest 1 end]
                } elseif {[string index $rest 0] ne "\}"} {
                    error "$source: garbled inline table near: $rest"
                }
            }
        }
        default {
            if {![regexp {^([-+0-9.eE_]+|true|false)(.*)$} $rest -> word rest]
                || ($word ni {true false} && ![string is double -strict $word])} {
                error "$source: garbled value near: $rest"
            }
            return $word
        }
    }
}

# every [[NAME]] table of a toml text, in order
proc config::tables {text name {source toml}} {
    set tables {}
    set current ""
    set inside 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[string index $line 0] eq "\["} {
            if {$inside} {
                lappend tables $current
            }
            set inside [expr {$line eq "\[\[$name\]\]"}]
            set current [dict create]
            continue
        }
        if {!$inside} continue
        if {![regexp {^([A-Za-z0-9_]+)\s*=\s*(.+)$} $line -> key text]} {
            error "$source: unparsed line: $line"
        }
        dict set current $key [value $text $source]
    }
    if {$inside} {
        lappend tables $current
    }
    return $tables
}


# corners of the locked limits, by name
proc config::corners {text {source toml}} {
    variable corner_keys
    set corners [dict create]
    foreach table [tables $text corner $source] {
        foreach key $corner_keys {
            if {![dict exists $table $key]} {
                error "$source: a corner has no $key"
            }
        }
        foreach key {vdd temp} {
            if {![string is double -strict [dict get $table $key]]} {
                error "$source: corner [dict get $table name] has a garbled $key"
            }
        }
        set name [dict get $table name]
        if {[dict exists $corners $name]} {
            error "$source: corner $name given twice"
        }
        dict set corners $name $table
    }
    if {[dict size $corners] == 0} {
        error "$source: no corner"
    }
    return $corners
}

# one [[cell]] table by name
proc config::cell {text cell {source toml}} {
    set found {}
    foreach table [tables $text cell $source] {
        if {[dict exists $table name] && [dict get $table name] eq $cell} {
            lappend found $table
        }
    }
    if {[llength $found] != 1} {
        error "$source: [llength $found] \[\[cell\]\] tables name $cell"
    }
    return [lindex $found 0]
}

# library name in the kit's manner, cml_tt_3p30V_25C
proc config::library {prefix corner} {
    set vdd [dict get $corner vdd]
    set volts [format %.2f $vdd]
    if {$volts != $vdd} {
        set volts [string trimright [format %.4f $vdd] 0]
    }
    set temp [expr {round([dict get $corner temp])}]
    set temp [expr {$temp < 0 ? "m[expr {-$temp}]" : $temp}]
    return "${prefix}_[dict get $corner name]_[string map {. p} $volts]V_${temp}C"
}

# model lines of an ngspice deck; diodes follow the mos corner
proc config::header {corner models} {
    dict with corner {
        return [list \
            ".lib [file join $models cornerMOSlv.lib] mos_$process" \
            ".lib [file join $models cornerMOShv.lib] mos_$process" \
            ".lib [file join $models cornerRES.lib] res_$res" \
            ".lib [file join $models cornerCAP.lib] cap_$cap" \
            ".lib [file join $models cornerHBT.lib] hbt_$hbt" \
            ".lib [file join $models cornerDIO.lib] dio_$process" \
            ".include [file join $models sg13g2_bondpad.lib]" \
            ".option seed=1" \
            ".temp $temp" \
            ".param vdd=$vdd"]
    }
}

# a level such as "vdd - 0.3" at a supply
proc config::level {expression vdd} {
    set text [string map [list vdd $vdd] $expression]
    if {![regexp {^[-+0-9.eE ()*/]+$} $text]} {
        error "garbled level: $expression"
    }
    return [expr $text]
}

# the command that signoff ran, from the command.log.cmd of a run folder
proc config::run_command {path} {
    set text [string trim [ngspice::slurp $path]]
    if {![regexp {^cd \S+ && bash -e -o pipefail -c '([^']+)'$} $text -> command]} {
        error "unparsed command in $path: $text"
    }
    return $command
}

# the commit of a checkout, marked where tracked files differ from it
proc config::revision {root} {
    set revision [exec git -C $root rev-parse --short=12 HEAD]
    if {[exec git -C $root status --porcelain --untracked-files=no] ne ""} {
        append revision " with uncommitted changes"
    }
    return $revision
}
