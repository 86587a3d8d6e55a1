namespace eval em {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable model rppd
    variable other_resistors {rsil rhigh}

    # SG13G2 Process Specification, section 2.8 (rppd body) and section 2.15 (Contact, Via1)
    variable body_ma_per_um 1.2
    variable contact_ma 0.3
    variable via_ma 0.4

    # w and l come from the netlist in um and from the GDS on a 1 nm grid
    variable match_um 0.0015
}
source [file join $em::here headroom.tcl]
source [file join $em::here lib layout.tcl]

# resistors
proc em::read_resistors {text} {
    variable model
    variable other_resistors
    foreach line [ngspice::join_lines $text] {
        set words [string tolower [regexp -all -inline {\S+} $line]]
        foreach name $other_resistors {
            if {[lsearch -exact $words $name] >= 0} {
                error "no current limit for $name: $line"
            }
        }
    }

    set cells [headroom::read_netlist $text $model 3]
    dict for {cell body} $cells {
        set devices {}
        foreach device [dict get $body devices] {
            lassign $device name first second parameters
            foreach key {w l} {
                if {![dict exists $parameters $key]} {
                    error "$cell $name has no $key"
                }
                dict set parameters $key [microns [dict get $parameters $key]]
            }
            lappend devices [list $name $first $second $parameters]
        }
        dict set cells $cell devices $devices
    }
    return $cells
}

proc em::microns {value} {
    if {[regexp -nocase {^([0-9.]+(?:e[-+]?[0-9]+)?)(u?)$} $value -> number unit]
        && [string is double -strict $number] && $number > 0} {
        if {$unit ne ""} {
            return [expr {double($number)}]
        }
        return [expr {$number * 1e6}]
    }
    error "unparsed size: $value"
}

# series sources
proc em::probe_netlist {text} {
    variable model
    set words_in_text [string tolower [regexp -all -inline {\S+} $text]]
    set lines {}
    set cell ""
    foreach line [ngspice::join_lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set key [string tolower [lindex $words 0]]
        if {$key eq ".subckt"} {
            set cell [lindex $words 1]
        } elseif {$key eq ".ends"} {
            set cell ""
        } elseif {$cell ne "" && [string tolower [lindex $words 4]] eq $model} {
            foreach name [list em_$key vem_$key] {
                if {$name in $words_in_text} {
                    error "$cell already uses the name $name"
                }
            }
            lappend lines "vem_$key [lindex $words 1] em_$key 0"
            set line [join [lreplace $words 1 1 em_$key]]
        }
        lappend lines $line
    }
    return [join $lines \n]
}

proc em::current_name {device} {
    return i_[lindex $device 0]
}

proc em::deck {cells cell state drive header netlist} {
    set lines [headroom::circuit $cells $cell $state $drive $header $netlist em]
    lappend lines .control op
    set names {}
    foreach device [dict get $cells $cell devices] {
        set name [current_name $device]
        lappend lines "let $name = abs(i(v.xdut.vem_[lindex $device 0]))" "print $name"
        lappend names $name
    }
    lappend lines .endc .end
    return [list [join $lines \n] $names]
}

# largest current of each resistor over the states
proc em::largest {rows} {
    set largest [dict create]
    foreach row $rows {
        set key [list [dict get $row cell] [dict get $row resistor]]
        if {![dict exists $largest $key]
            || [dict get $row current] > [dict get $largest $key current]} {
            dict set largest $key $row
        }
    }
    return [dict values $largest]
}

# layout counts
proc em::read_layout {gds} {
    variable here
    set output [layout::run [file join $here lib rppd_ends.py] $gds]
    set rppd {}
    foreach line [split [string trim $output] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 7 || ![string match rppd* [lindex $words 0]]} {
            error "unparsed rppd_ends line: $line"
        }
        lassign $words name width length contacts_a contacts_b vias_a vias_b
        foreach value [list $width $length] {
            if {![string is double -strict $value] || $value <= 0} {
                error "unparsed rppd_ends line: $line"
            }
        }
        foreach value [list $contacts_a $contacts_b $vias_a $vias_b] {
            if {![string is integer -strict $value] || $value < 0} {
                error "unparsed rppd_ends line: $line"
            }
        }
        lappend rppd [dict create name $name w $width l $length \
            contacts [expr {min($contacts_a, $contacts_b)}] \
            vias [expr {min($vias_a, $vias_b)}]]
    }
    return $rppd
}

# cells of equal w and l give their weaker counts
proc em::match {rppd width length} {
    variable match_um
    set found {}
    foreach candidate $rppd {
        if {abs([dict get $candidate w] - $width) < $match_um
            && abs([dict get $candidate l] - $length) < $match_um} {
            if {[llength $found] == 0} {
                set found $candidate
            } else {
                dict append found name " [dict get $candidate name]"
                dict set found contacts [expr {min([dict get $found contacts], [dict get $candidate contacts])}]
                dict set found vias [expr {min([dict get $found vias], [dict get $candidate vias])}]
            }
        }
    }
    if {[llength $found] == 0} {
        error "no rppd cell with w = $width and l = $length"
    }
    foreach key {contacts vias} {
        if {[dict get $found $key] == 0} {
            error "[dict get $found name] has an end without $key"
        }
    }
    return $found
}

proc em::ratio {current_ma width contacts vias} {
    variable body_ma_per_um
    variable contact_ma
    variable via_ma
    set body_limit [expr {$body_ma_per_um * $width}]
    set contact_limit [expr {$contact_ma * $contacts}]
    set via_limit [expr {$via_ma * $vias}]
    set ratio [expr {max($current_ma / $body_limit, $current_ma / $contact_limit,
                         $current_ma / $via_limit)}]
    return [dict create body_limit $body_limit contact_limit $contact_limit \
        via_limit $via_limit ratio $ratio]
}

# simulation
proc em::simulate {dir header netlist states} {
    set text [ngspice::slurp $netlist]
    set cells [read_resistors $text]
    headroom::check_states $cells $states

    set probed [file join $dir em_cells.spice]
    set channel [open $probed w]
    puts $channel [probe_netlist $text]
    close $channel

    set rows {}
    dict for {cell cell_states} $states {
        if {[llength [dict get $cells $cell devices]] == 0} {
            continue
        }
        dict for {state drive} $cell_states {
            lassign [deck $cells $cell $state $drive $header $probed] deck_text names
            set path [file join $dir em.$cell.$state.spice]
            set channel [open $path w]
            puts $channel $deck_text
            close $channel

            set values [ngspice::values [ngspice::run $dir [file tail $path]] $names]
            foreach device [dict get $cells $cell devices] {
                lassign $device name first second parameters
                lappend rows [dict create cell $cell resistor $name state $state \
                    w [dict get $parameters w] l [dict get $parameters l] \
                    current [dict get $values [current_name $device]]]
            }
        }
    }
    if {[llength $rows] == 0} {
        error "no $em::model resistors in the netlist"
    }
    return $rows
}

proc em::judge {rows gds_dir} {
    set layouts [dict create]
    set judged {}
    foreach row [largest $rows] {
        set cell [dict get $row cell]
        if {![dict exists $layouts $cell]} {
            dict set layouts $cell [read_layout [file join $gds_dir $cell.gds]]
        }
        set found [match [dict get $layouts $cell] [dict get $row w] [dict get $row l]]
        set current_ma [expr {[dict get $row current] * 1e3}]
        set limits [ratio $current_ma [dict get $row w] [dict get $found contacts] [dict get $found vias]]
        lappend judged [dict merge $row $limits [dict create current_ma $current_ma \
            layout [dict get $found name] contacts [dict get $found contacts] \
            vias [dict get $found vias]]]
    }
    return $judged
}

proc em::write_csv {path rows} {
    set channel [open $path w]
    puts $channel "cell,resistor,w_um,l_um,current_ma,state,body_limit_ma,contacts,contact_limit_ma,vias,via_limit_ma,em_ratio,layout"
    foreach row $rows {
        dict with row {
            puts $channel [join [list $cell $resistor $w $l [format %.4f $current_ma] $state \
                [format %.3f $body_limit] $contacts [format %.3f $contact_limit] \
                $vias [format %.3f $via_limit] [format %.4f $ratio] $layout] ,]
        }
    }
    close $channel
}

proc em::main {} {
    variable root
    lassign [ngspice::bench_env] dir header netlist

    ngspice::setup $dir $header

    set states [headroom::load_states [file join $root benches headroom_states.tcl]]
    set rows [judge [simulate $dir $header $netlist $states] [file join $root build gds]]
    write_csv [file join $dir em.csv] $rows
    puts stderr "em: [llength $rows] resistors in [file join $dir em.csv]"

    foreach row $rows {
        puts "em_ratio = [format %.4f [dict get $row ratio]]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch em::main message]} {
        puts stderr "em: $message"
        exit 1
    }
}
