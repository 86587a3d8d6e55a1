namespace eval specify {
    variable here [file dirname [file normalize [info script]]]
}
source [file join $specify::here liberty.tcl]

proc specify::ps {value} {
    return [format %.3f $value]
}

# specify lines of one cell, each delay the table entry at one slew and load,
# each setup and hold the entry at one clock and data slew
proc specify::lines {library cell slew load constraint_slew} {
    set groups [liberty::children $library cell $cell]
    if {[llength $groups] != 1} {
        error "[llength $groups] cells named $cell in the liberty file"
    }
    set group [lindex $groups 0]
    set paths {}
    set checks {}
    foreach pin [liberty::children $group pin] {
        set name [lindex $pin 1]
        foreach timing [liberty::children $pin timing] {
            set related [liberty::attribute $timing related_pin]
            set type [liberty::attribute $timing timing_type]
            switch -- $type {
                combinational - rising_edge - falling_edge {
                    set rise [table_entry $timing cell_rise $slew $load]
                    set fall [table_entry $timing cell_fall $slew $load]
                    if {$type eq "combinational"} {
                        lappend paths "    ($related => $name) = ([ps $rise], [ps $fall]);"
                    } else {
                        set edge [dict get {rising_edge posedge falling_edge negedge} $type]
                        lappend paths "    ($edge $related => ($name : [data_source $group])) = ([ps $rise], [ps $fall]);"
                    }
                }
                setup_falling - setup_rising {
                    set edge [dict get {setup_falling negedge setup_rising posedge} $type]
                    dict set checks "$edge $related" $name setup rise [table_entry $timing rise_constraint $constraint_slew $constraint_slew]
                    dict set checks "$edge $related" $name setup fall [table_entry $timing fall_constraint $constraint_slew $constraint_slew]
                }
                hold_falling - hold_rising {
                    set edge [dict get {hold_falling negedge hold_rising posedge} $type]
                    dict set checks "$edge $related" $name hold rise [table_entry $timing rise_constraint $constraint_slew $constraint_slew]
                    dict set checks "$edge $related" $name hold fall [table_entry $timing fall_constraint $constraint_slew $constraint_slew]
                }
                default {
                    error "$cell: no specify form for timing_type $type on $name"
                }
            }
        }
    }

    # setup and hold together, since a latch's hold may be negative
    dict for {reference pins} $checks {
        dict for {name limits} $pins {
            foreach kind {setup hold} {
                if {![dict exists $limits $kind]} {
                    error "$cell: $name has a [expr {$kind eq "setup" ? "hold" : "setup"}] check but no $kind"
                }
            }
            foreach direction {rise fall} edge {posedge negedge} {
                lappend paths "    \$setuphold($reference, $edge $name, [ps [dict get $limits setup $direction]], [ps [dict get $limits hold $direction]]);"
            }
        }
    }
    if {[llength $paths] == 0} {
        error "$cell has no timing in the liberty file"
    }
    return [list "  specify" {*}$paths "  endspecify"]
}

proc specify::table_entry {timing name first second} {
    set tables [liberty::children $timing $name]
    if {[llength $tables] != 1} {
        error "timing from [liberty::attribute $timing related_pin] has [llength $tables] $name tables"
    }
    return [liberty::entry [lindex $tables 0] $first $second]
}

# An edge-sensitive path names the data that the edge passes on. A divider's next
# state is its own complement, so the pin of that function stands for it.
proc specify::data_source {cell} {
    foreach group [liberty::children $cell latch] {
        return [liberty::attribute $group data_in]
    }
    foreach group [liberty::children $cell ff] {
        set source [liberty::attribute $group next_state]
        foreach pin [liberty::children $cell pin] {
            if {![catch {liberty::attribute $pin function} function] && $function eq $source} {
                return [lindex $pin 1]
            }
        }
        return $source
    }
    error "[lindex $cell 1] has a clocked arc but no latch or ff group"
}
