namespace eval ngspice {}

proc ngspice::slurp {path} {
    if {![file isfile $path]} {
        error "no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# netlist lines with their + continuations joined
proc ngspice::join_lines {text} {
    set joined {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $joined] > 0} {
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }
    return $joined
}

# subcircuits of a netlist: lower-case name -> {ports {...} lines {...}}, each
# line as its lower-case words
proc ngspice::subcircuits {text} {
    set found [dict create]
    set name ""
    foreach line [ngspice::join_lines $text] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        switch -glob -- [lindex $words 0] {
            .subckt {
                set name [lindex $words 1]
                set ports {}
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] < 0} {
                        lappend ports $word
                    }
                }
                dict set found $name [dict create ports $ports lines {}]
            }
            .ends {
                set name ""
            }
            "" - "\\**" {}
            default {
                if {$name ne ""} {
                    dict with found $name {
                        lappend lines $words
                    }
                }
            }
        }
    }
    return $found
}

# folder of the kit's ngspice models, from the cornerHBT.lib line of a corner header
proc ngspice::kit_models {header_text} {
    foreach line [split $header_text \n] {
        if {[regexp -nocase {^\s*\.lib\s+(\S+)/cornerHBT\.lib\s} $line -> dir]} {
            return $dir
        }
    }
    error "header has no cornerHBT.lib line"
}

# wrdata text with wr_singlescale and wr_vecnames as a dict of lower-case vector
# names; a repeated sample time is an error, or with repeated "drop" its later
# line is dropped (ngspice writes a breakpoint twice), and a time that runs back
# is always an error
proc ngspice::wrdata {text source {repeated error} {scale time}} {
    if {$repeated ni {error drop}} {
        error "repeated must be error or drop, not $repeated"
    }
    set lines {}
    foreach line [split $text \n] {
        if {[string trim $line] ne ""} {
            lappend lines $line
        }
    }
    if {[llength $lines] < 3} {
        error "$source: fewer than two samples"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne $scale} {
        error "$source: no header line starting with $scale"
    }
    set width [llength $names]
    set columns [lrepeat $width {}]
    set previous -Inf
    foreach line [lrange $lines 1 end] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != $width} {
            error "$source: garbled line: $line"
        }
        foreach word $words {
            if {![string is double -strict $word] || [regexp -nocase {nan|inf} $word]} {
                error "$source: garbled value $word"
            }
        }
        set time [lindex $words 0]
        if {$time < $previous || ($time == $previous && $repeated eq "error")} {
            error "$source: $scale does not increase at $time"
        }
        if {$time == $previous} {
            continue
        }
        set previous $time
        for {set i 0} {$i < $width} {incr i} {
            lset columns $i end+1 [lindex $words $i]
        }
    }
    set wave [dict create]
    foreach name $names column $columns {
        dict set wave [string tolower $name] $column
    }
    return $wave
}

# one vector of a wrdata dict
proc ngspice::column {wave name} {
    set key [string tolower $name]
    if {![dict exists $wave $key]} {
        error "no vector $name in the waveform"
    }
    return [dict get $wave $key]
}

# run folder setup
proc ngspice::spiceinit {dir osdi_dir} {
    set lines {"set num_threads=1" "set numdgt=10"}
    set osdi [lsort [glob -nocomplain -directory $osdi_dir *.osdi]]
    if {[llength $osdi] == 0} {
        error "no osdi models in $osdi_dir"
    }
    foreach path $osdi {
        lappend lines "osdi $path"
    }
    set channel [open [file join $dir .spiceinit] w]
    puts $channel [join $lines \n]
    close $channel
}

# run folder setup with the osdi models of the kit that the corner header names
proc ngspice::setup {dir header} {
    spiceinit $dir [file normalize [file join [kit_models [slurp $header]] .. osdi]]
}

# run folder, corner header and netlist that signoff hands a command bench
proc ngspice::bench_env {} {
    global env
    foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name not set"
        }
    }
    set dir [file normalize $env(SIGNOFF_DIR)]
    file mkdir $dir
    return [list $dir [file normalize $env(SIGNOFF_HEADER)] [file normalize $env(SIGNOFF_NETLIST)]]
}

# batch run
proc ngspice::run {dir deck} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice not found"
    }
    if {![file exists [file join $dir .spiceinit]]} {
        error "no .spiceinit in $dir"
    }

    # ngspice takes .spiceinit from its working folder
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b $deck 2>@1} log options]
    cd $here

    set channel [open [file join $dir [file rootname [file tail $deck]].log] w]
    puts $channel $log
    close $channel

    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "ngspice did not run on $deck: $log"
        }
        error "ngspice exited [lindex $code 2] on $deck: [ngspice::first_error $log]"
    }
    ngspice::check_log $log $deck
    return $log
}

proc ngspice::first_error {log} {
    foreach line [split $log \n] {
        if {[regexp {Error|error:} $line]} {
            return [string trim $line]
        }
    }
    return "no error line in log"
}

# log checks
proc ngspice::check_log {log {deck log}} {
    foreach line [split $log \n] {
        if {[regexp {Error|error:|no such vector|is not available} $line]} {
            error "$deck: [string trim $line]"
        }
    }
}

# name = value lines
proc ngspice::values {log names} {
    set found [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*(\S+)\s*=\s*(.*?)\s*$} $line -> name value]} {
            dict lappend found $name $value
        }
    }

    set result [dict create]
    foreach name $names {
        if {![dict exists $found $name]} {
            error "missing value: $name"
        }
        set values [dict get $found $name]
        if {[llength $values] != 1} {
            error "$name printed [llength $values] times"
        }
        set value [lindex $values 0]
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "garbled value: $name = $value"
        }
        dict set result $name $value
    }
    return $result
}
