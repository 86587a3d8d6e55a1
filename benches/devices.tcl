source [file join [file dirname [file normalize [info script]]] lib ngspice.tcl]

namespace eval devices {
    # the second rppd for the sheet resistance is this much longer than the load
    variable extra_um 8.0
    variable sweep {dec 40 1e8 3e12}
    variable slope_tolerance 0.05
    variable latch_names {latch_tail_vce_v latch_vee_ma latch_swing_v}
    variable device_names {vdd degeneration_v tail_ma load_ohm long_ohm}
}

# spice numbers with a scale suffix
proc devices::number {word} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+))(e[-+]?[0-9]+)?(meg|[tgkmunpf])?$} \
            $word -> mantissa exponent suffix]} {
        error "garbled number $word"
    }
    if {$suffix eq ""} {
        return [expr {double("$mantissa$exponent")}]
    }
    set scale [dict get {t 12 g 9 meg 6 k 3 m -3 u -6 n -9 p -12 f -15} [string tolower $suffix]]
    if {$exponent eq ""} {
        return [expr {double("${mantissa}e$scale")}]
    }
    return [expr {double("$mantissa$exponent") * double("1e$scale")}]
}

proc devices::parameters {words line} {
    set found [dict create]
    foreach word $words {
        if {![regexp {^([a-z_]\w*)=(\S+)$} $word -> name value]} {
            error "unparsed parameter in cml_latch_2: $line"
        }
        dict set found $name $value
    }
    return $found
}

# tail device, its degeneration and the loads of the drive 2 latch
proc devices::latch_parts {text} {
    set cells [ngspice::subcircuits $text]
    foreach cell {cml_bias_2 cml_latch_2} {
        if {![dict exists $cells $cell]} {
            error "no $cell in the netlist"
        }
    }

    set tails {}
    set resistors {}
    foreach words [dict get $cells cml_latch_2 lines] {
        set line [join $words]
        if {[lindex $words 5] eq "npn13g2"} {
            if {[lindex $words 2] eq "vb"} {
                set given [parameters [lrange $words 6 end] $line]
                if {![dict exists $given nx] || [number [dict get $given nx]] != 1} {
                    error "latch tail is not Nx = 1: $line"
                }
                lappend tails [list [lindex $words 1] [lindex $words 3]]
            }
        } elseif {[lindex $words 4] eq "rppd"} {
            set given [parameters [lrange $words 5 end] $line]
            foreach name {w l} {
                if {![dict exists $given $name]} {
                    error "rppd without $name in cml_latch_2: $line"
                }
            }
            foreach {name value} {b 0 m 1} {
                if {[dict exists $given $name] && [number [dict get $given $name]] != $value} {
                    error "rppd with $name other than $value in cml_latch_2: $line"
                }
            }
            lappend resistors [list [lindex $words 1] [lindex $words 2] \
                [number [dict get $given w]] [number [dict get $given l]]]
        }
    }
    if {[llength $tails] != 1} {
        error "cml_latch_2 has [llength $tails] npn13g2 with the base on VB, not one"
    }
    lassign [lindex $tails 0] collector emitter

    set loads {}
    set degenerations {}
    foreach resistor $resistors {
        set ends [lsort [lrange $resistor 0 1]]
        if {$ends in {{q vcc} {q_n vcc}}} {
            lappend loads [lrange $resistor 2 3]
        } elseif {$ends eq [lsort [list $emitter vee]]} {
            lappend degenerations [lrange $resistor 2 3]
        }
    }
    if {[llength $loads] != 2} {
        error "cml_latch_2 has [llength $loads] rppd from VCC to Q or Q_N, not two"
    }
    if {[lindex $loads 0] ne [lindex $loads 1]} {
        error "cml_latch_2 loads differ: [lindex $loads 0] and [lindex $loads 1]"
    }
    if {[llength $degenerations] != 1} {
        error "cml_latch_2 has [llength $degenerations] rppd from the tail emitter to VEE, not one"
    }
    return [dict create collector $collector emitter $emitter \
        load [lindex $loads 0] degeneration [lindex $degenerations 0]]
}

proc devices::rppd {name plus minus size} {
    lassign $size w l
    return "$name $plus $minus 0 rppd w=[format %.6g $w] l=[format %.6g $l] b=0"
}

# latch transparent with D high, inputs at the library's levels
proc devices::latch_deck {header netlist parts} {
    variable latch_names
    set collector xlatch.[dict get $parts collector]
    set emitter xlatch.[dict get $parts emitter]
    set lines [list \
        "* devices: tail of cml_latch_2" \
        ".include $header" \
        ".include $netlist" \
        "vcc vcc 0 {vdd}" \
        "xbias vb vcc 0 cml_bias_2" \
        "vd d 0 {vdd}" \
        "vdn d_n 0 {vdd - 0.3}" \
        "vclk clk 0 {vdd - 0.92}" \
        "vclkn clk_n 0 {vdd - 1.22}" \
        "vvee vee 0 0" \
        "xlatch d d_n clk clk_n q q_n vb vcc vee cml_latch_2" \
        .control \
        op \
        "let latch_tail_vce_v = v($collector) - v($emitter)" \
        "let latch_vee_ma = 1000 * i(vvee)" \
        "let latch_swing_v = v(q) - v(q_n)"]
    foreach name $latch_names {
        lappend lines "echo \"$name = \$&$name\""
    }
    lappend lines .endc .end
    return [join $lines \n]
}

proc devices::device_deck {header netlist parts vce} {
    variable extra_um
    variable sweep
    variable device_names
    lassign [dict get $parts load] w l
    set long [list $w [expr {$l + $extra_um * 1e-6}]]
    set lines [list \
        "* devices: tail, load and transit frequency of the npn13G2" \
        ".include $header" \
        ".include $netlist" \
        ".param tail_vce=[format %.6f $vce]" \
        "vcc vcc 0 {vdd}" \
        "xbias vb vcc 0 cml_bias_2" \
        "" \
        "* The inductor passes VB to the base at DC and leaves the AC current to the base" \
        "* alone, and the capacitor grounds the emitter for AC, so i(vsense) is h21." \
        "lbase vb base 1" \
        "ibase 0 base dc 0 ac 1" \
        "xtail collector base emitter 0 npn13G2 Nx=1" \
        [rppd xdegeneration emitter 0 [dict get $parts degeneration]] \
        "cemitter emitter 0 1" \
        "bhold hold 0 v = v(emitter) + {tail_vce}" \
        "vsense hold collector 0" \
        "" \
        "* load and a longer rppd of its width, each on the tail current" \
        "bload load 0 i = i(vsense)" \
        [rppd xload vcc load [dict get $parts load]] \
        "blong long 0 i = i(vsense)" \
        [rppd xlong vcc long $long] \
        "" \
        "* Start the resistor nodes near a 0.3 V drop on the load. Without it the slow" \
        "* corner's first Newton step finds them singular and falls back on gmin stepping." \
        ".nodeset v(load)={vdd - 0.3} v(long)={vdd - [format %.3f [expr {0.3 * [lindex $long 1] / $l}]]}" \
        "" \
        .control \
        op \
        "let vdd = v(vcc)" \
        "let degeneration_v = v(emitter)" \
        "let tail_ma = 1000 * i(vsense)" \
        "let load_ohm = (v(vcc) - v(load)) / i(vsense)" \
        "let long_ohm = (v(vcc) - v(long)) / i(vsense)"]
    foreach name $device_names {
        lappend lines "echo \"$name = \$&$name\""
    }
    lappend lines \
        "ac $sweep" \
        "let h21 = mag(i(vsense))" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata devices_h21.txt h21" \
        .endc \
        .end
    return [join $lines \n]
}

# log figures
proc devices::latch_figures {log} {
    variable latch_names
    ngspice::check_log $log
    return [ngspice::values $log $latch_names]
}

proc devices::device_figures {log} {
    variable device_names
    ngspice::check_log $log
    set values [ngspice::values $log $device_names]
    foreach name $device_names {
        if {[dict get $values $name] <= 0} {
            error "$name is not positive: [dict get $values $name]"
        }
    }
    return $values
}

# wrdata of |h21| over frequency
proc devices::read_h21 {text source} {
    set wave [ngspice::wrdata $text $source error frequency]
    if {[dict keys $wave] ne {frequency h21}} {
        error "$source: header is not frequency h21"
    }
    set frequencies [dict get $wave frequency]
    set gains [dict get $wave h21]
    if {[llength $frequencies] < 3} {
        error "$source: fewer than three points"
    }
    foreach value [concat $frequencies $gains] {
        if {$value <= 0} {
            error "$source: garbled value $value"
        }
    }
    return [list $frequencies $gains]
}

# Transit frequency two ways: where |h21| falls to 1, interpolated on log scales, and
# |h21| f at the point whose slope comes nearest -20 dB per decade before that.
proc devices::transit {frequencies gains} {
    variable slope_tolerance
    set count [llength $frequencies]
    if {$count < 3 || [llength $gains] != $count} {
        error "h21 needs three or more points, one gain for each frequency"
    }
    if {[lindex $gains 0] < 1} {
        error "|h21| is [lindex $gains 0] at the first point, below 1"
    }

    # unity crossing
    set below ""
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $gains $i] < 1} {
            set below $i
            break
        }
    }
    if {$below eq ""} {
        error "|h21| never falls to 1; it ends at [lindex $gains end] at [lindex $frequencies end] Hz"
    }
    set f1 [expr {log([lindex $frequencies $below-1])}]
    set f2 [expr {log([lindex $frequencies $below])}]
    set g1 [expr {log([lindex $gains $below-1])}]
    set g2 [expr {log([lindex $gains $below])}]
    set unity [expr {exp($f1 + ($f2 - $f1) * $g1 / ($g1 - $g2))}]

    # -20 dB per decade
    set best ""
    for {set i 1} {$i < $below} {incr i} {
        set slope [expr {log([lindex $gains $i+1] / [lindex $gains $i-1])
            / log([lindex $frequencies $i+1] / [lindex $frequencies $i-1])}]
        if {$best eq "" || abs($slope + 1) < abs($best_slope + 1)} {
            set best $i
            set best_slope $slope
        }
    }
    if {$best eq ""} {
        error "|h21| falls to 1 at the second point, so it has no slope before it"
    }
    if {abs($best_slope + 1) > $slope_tolerance} {
        error "no -20 dB per decade region: the slope nearest -1 is [format %.4f $best_slope]\
            at [lindex $frequencies $best] Hz"
    }
    set at [lindex $frequencies $best]
    return [dict create unity $unity extrapolated [expr {[lindex $gains $best] * $at}] \
        at $at slope $best_slope]
}

proc devices::main {} {
    variable extra_um
    lassign [ngspice::bench_env] dir header netlist
    set parts [latch_parts [ngspice::slurp $netlist]]
    ngspice::setup $dir $header

    # tail VCE in the latch
    set channel [open [file join $dir devices_latch.spice] w]
    puts $channel [latch_deck $header $netlist $parts]
    close $channel
    set latch [latch_figures [ngspice::run $dir devices_latch.spice]]
    set vce [dict get $latch latch_tail_vce_v]
    puts stderr "devices: cml_latch_2 transparent, tail VCE [format %.4f $vce] V,\
        VEE current [format %.4f [dict get $latch latch_vee_ma]] mA,\
        Q above Q_N by [format %.4f [dict get $latch latch_swing_v]] V"

    # tail, load, sheet and h21 at that VCE
    set channel [open [file join $dir devices.spice] w]
    puts $channel [device_deck $header $netlist $parts $vce]
    close $channel
    set values [device_figures [ngspice::run $dir devices.spice]]
    set h21 [file join $dir devices_h21.txt]
    set transit [transit {*}[read_h21 [ngspice::slurp $h21] $h21]]

    lassign [dict get $parts load] w l
    set sheet [expr {([dict get $values long_ohm] - [dict get $values load_ohm]) * $w / ($extra_um * 1e-6)}]
    set swing [expr {[dict get $values tail_ma] * 1e-3 * [dict get $values load_ohm]}]
    puts stderr "devices: load rppd w=[format %.6g $w] l=[format %.6g $l] as cml_latch_2 draws it,\
        |h21| f taken at [format %.4g [expr {[dict get $transit at] * 1e-9}]] GHz\
        where the slope is [format %.4f [dict get $transit slope]], h21 in $h21"

    puts "vdd = [format %.4f [dict get $values vdd]]"
    puts "tail_vce_v = [format %.4f $vce]"
    puts "degeneration_v = [format %.4f [dict get $values degeneration_v]]"
    puts "tail_ma = [format %.4f [dict get $values tail_ma]]"
    puts "load_ohm = [format %.2f [dict get $values load_ohm]]"
    puts "rppd_ohm_square = [format %.2f $sheet]"
    puts "swing_v = [format %.4f $swing]"
    # ft is |h21| f on the -20 dB per decade slope, with the unity crossing beside it
    puts "ft_ghz = [format %.1f [expr {[dict get $transit extrapolated] * 1e-9}]]"
    puts "ft_unity_ghz = [format %.1f [expr {[dict get $transit unity] * 1e-9}]]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch devices::main message]} {
        puts stderr "devices: $message"
        exit 1
    }
}
