namespace eval rail {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable rows {central_chain front58}

    # sheet resistance of the rail metals, typical at 27 C
    variable itf [file join libs.tech parasitics itf sg13g2_typ.itf]
    variable reference_temp 27.0

    # SG13G2 Process Specification, section 2.13 (TC1RSTM1, TC1RSTM2)
    variable temperature_coefficients {TopMetal1 3700e-6 TopMetal2 3800e-6}

    # Points where a slice's current meets its rails, in um from its left edge, each
    # with its share of the current. VCC is lumped at the slice centre, and so is the
    # VEE of a follower, whose sinks end on the ptap strip. The bias slice is lumped
    # at the VEE foot of its reference degeneration R9, which is also where its VB is
    # referred to VEE. A divider tail meets VEE at the TopMetal1 stack of its tail
    # degeneration, and the divider's tails share its current equally.
    variable places {
        cml_bias_2 {vee {34.8 1.0} reference 34.8}
        cml_ef_2 {vee centre}
        cml_ef_4 {vee centre}
    }

    # the clock input held at either DC level
    variable states {
        clock_high {A {vdd} A_N {vdd - 0.3}}
        clock_low {A {vdd - 0.3} A_N {vdd}}
    }

    # positions closer than this share a ladder node
    variable merge_um 0.0005

    # largest difference between the ladder and the superposition of its currents
    variable agreement 1e-3
}
source [file join $rail::here lib ngspice.tcl]
source [file join $rail::root magic lib latch.tcl]

# the dividers' tails from their latch bodies, master then slave
apply {{} {
    # drive 2: R3 on the fourth column of each body
    set r3 [lindex $latch::columns 3]
    dict set tails cml_div2_2 [list $r3 [expr {$latch::width + $r3}]]

    # drive 4: R3A on column k1 and R3B on column k0 of each body, the slave mirrored
    foreach body {master slave} {
        lassign [dict get $latch::divider4 $body] x0 direction
        foreach k {1 0} {
            dict lappend tails cml_div2_4 [latch::x4 $x0 $direction [lindex [latch::columns4] $k]]
        }
    }

    dict for {cell points} $tails {
        set share [expr {1.0 / [llength $points]}]
        dict set rail::places $cell [dict create vee [concat {*}[lmap x $points {list $x $share}]] tails $points]
    }
}}

# kit and template figures
proc rail::sheet_resistance {path layer} {
    set text [ngspice::slurp $path]
    if {![regexp -line "^\\s*CONDUCTOR\\s+$layer\\s+\\{(\[^\}\]*)\\}" $text -> fields]} {
        error "no CONDUCTOR $layer in $path"
    }
    if {![regexp {\mRPSQ\s*=\s*(\S+)} $fields -> value]
        || ![string is double -strict $value] || $value <= 0} {
        error "no sheet resistance (RPSQ) for $layer in $path"
    }
    return [expr {double($value)}]
}

proc rail::ohm_per_um {sheet width_um coefficient temp} {
    variable reference_temp
    return [expr {$sheet * (1.0 + $coefficient * ($temp - $reference_temp)) / $width_um}]
}

proc rail::metal {template rail} {
    variable temperature_coefficients
    set name [dict get $template $rail name]
    if {![dict exists $temperature_coefficients $name]} {
        error "no temperature coefficient for $name"
    }
    set width [expr {[dict get $template $rail top] - [dict get $template $rail bottom]}]
    return [list $name $width [dict get $temperature_coefficients $name]]
}

# the SIZE inside the cell's own MACRO
proc rail::lef_width {path cell} {
    set text [ngspice::slurp $path]
    set start [string first "MACRO $cell\n" $text]
    set end [string first "END $cell\n" $text [expr {max($start, 0)}]]
    if {$start < 0 || $end < 0
        || ![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} [string range $text $start $end] -> width]
        || ![string is double -strict $width] || $width <= 0} {
        error "no SIZE for $cell in $path"
    }
    return [expr {double($width)}]
}

# netlists
proc rail::subckt_ports {text} {
    return [dict map {name subcircuit} [ngspice::subcircuits $text] {dict get $subcircuit ports}]
}

# instances in the schematic's order, and the chain's input ports
proc rail::read_chain {text cell} {
    set inside 0
    set inputs {}
    set instances {}
    foreach line [ngspice::join_lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set key [string tolower [lindex $words 0]]
        if {$key eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
        } elseif {!$inside} {
            continue
        } elseif {$key eq ".ends"} {
            set inside 0
        } elseif {$key eq "*.pininfo"} {
            foreach pin [lrange $words 1 end] {
                if {[string match *:I $pin]} {
                    lappend inputs [string tolower [string range $pin 0 end-2]]
                }
            }
        } elseif {[string match x* $key]} {
            lappend instances [list $key [string tolower [lrange $words 1 end-1]] [lindex $words end]]
        } elseif {$key ne "" && ![string match {\**} $key]} {
            error "unparsed line in $cell: $line"
        }
    }
    if {[llength $instances] == 0} {
        error "no instances of $cell"
    }
    return [list $instances $inputs]
}

# slices left to right with their rail points in um from the row's left end
proc rail::floorplan {instances widths places} {
    set x 0.0
    set slices {}
    foreach instance $instances {
        lassign $instance name nets cell
        if {![dict exists $widths $cell]} {
            error "no width for $cell"
        }
        if {![dict exists $places $cell]} {
            error "no rail points for $cell"
        }
        set width [dict get $widths $cell]
        set place [dict get $places $cell]
        set centre [expr {$width / 2.0}]

        set slice [dict create name $name cell $cell nets $nets left $x width $width \
            vcc [list [expr {$x + $centre}] 1.0] tails {}]
        set vee [dict get $place vee]
        if {$vee eq "centre"} {
            set vee [list $centre 1.0]
        }
        set points {}
        set total 0.0
        foreach {offset share} $vee {
            if {$offset < 0 || $offset > $width} {
                error "$cell: rail point $offset outside its width $width"
            }
            lappend points [expr {$x + $offset}] $share
            set total [expr {$total + $share}]
        }
        if {abs($total - 1.0) > 1e-9} {
            error "$cell: shares of its VEE current add up to $total"
        }
        dict set slice vee $points
        if {[dict exists $place tails]} {
            dict set slice tails [lmap offset [dict get $place tails] {expr {$x + $offset}}]
        }
        if {[dict exists $place reference]} {
            dict set slice reference [expr {$x + [dict get $place reference]}]
        }
        lappend slices $slice
        set x [expr {$x + $width}]
    }
    return [list $slices $x]
}

# ladder nodes at both ends and at every point, merged where they meet
proc rail::positions {points length} {
    variable merge_um
    set positions {}
    foreach x [lsort -real [list 0.0 $length {*}$points]] {
        if {[llength $positions] == 0 || $x - [lindex $positions end] > $merge_um} {
            lappend positions $x
        }
    }
    lset positions end $length
    return $positions
}

proc rail::node {rail positions x} {
    variable merge_um
    set index 0
    foreach position $positions {
        if {abs($position - $x) <= $merge_um} {
            return rail_${rail}_$index
        }
        incr index
    }
    error "no $rail node at $x"
}

# fed at both ends
proc rail::ladder_lines {rail positions ohm_per_um supply} {
    set last [expr {[llength $positions] - 1}]
    set lines [list "* $rail rail" \
        "v_${rail}_left rail_${rail}_0 0 $supply" \
        "v_${rail}_right rail_${rail}_$last 0 $supply"]
    for {set index 1} {$index <= $last} {incr index} {
        set length [expr {[lindex $positions $index] - [lindex $positions $index-1]}]
        lappend lines [format "r_%s_%d rail_%s_%d rail_%s_%d %.6e" $rail $index \
            $rail [expr {$index - 1}] $rail $index [expr {$ohm_per_um * $length}]]
    }
    return $lines
}

# A slice sees the weighted mean of its rail points and its current enters the
# ladder at those points by the same weights, so one port can feed two tails.
proc rail::tap_lines {rail slice positions} {
    set name [dict get $slice name]
    set port ${rail}_$name
    set terms {}
    set lines [list "v_sense_$port $port ${port}_held 0"]
    set index 0
    foreach {x share} [dict get $slice $rail] {
        set node [node $rail $positions $x]
        lappend terms "$share*v($node)"
        lappend lines "f_${port}_[incr index] 0 $node v_sense_$port $share"
    }
    lappend lines "b_$port ${port}_held 0 v = [join $terms +]"
    return $lines
}

proc rail::points {slices rail} {
    set points {}
    foreach slice $slices {
        foreach {x share} [dict get $slice $rail] {
            lappend points $x
        }
    }
    return $points
}

# the row as one deck, and what it prints
proc rail::plan {slices length ports resistance} {
    set references {}
    set tails {}
    foreach slice $slices {
        if {[dict exists $slice reference]} {
            lappend references [list [dict get $slice name] [dict get $slice reference]]
        }
        foreach x [dict get $slice tails] {
            lappend tails [list [dict get $slice name] $x]
        }
    }
    if {[llength $references] != 1} {
        error "the row holds [llength $references] bias slices, the bench takes one"
    }
    if {[llength $tails] == 0} {
        error "the row holds no tails"
    }

    lassign [lindex $references 0] bias reference
    set vee [positions [concat [points $slices vee] $reference [lmap tail $tails {lindex $tail 1}]] $length]
    set vcc [positions [points $slices vcc] $length]
    return [dict create slices $slices length $length ports $ports resistance $resistance \
        bias $bias reference $reference tails $tails positions [dict create vee $vee vcc $vcc]]
}

proc rail::deck {plan state drive header netlist} {
    set positions [dict get $plan positions]
    set lines [list "* rail [llength [dict get $plan slices]] slices, $state" \
        ".include $header" ".include $netlist"]

    dict for {port level} $drive {
        lappend lines "v_[string tolower $port] [string tolower $port] 0 {$level}"
    }
    foreach rail {vee vcc} supply {0 {{vdd}}} {
        lappend lines {*}[ladder_lines $rail [dict get $positions $rail] \
            [dict get $plan resistance $rail] $supply]
    }

    # slices wired by port name, each on rail nodes of its own
    set names {}
    set prints {}
    foreach slice [dict get $plan slices] {
        set name [dict get $slice name]
        set cell [dict get $slice cell]
        set nets [dict get $slice nets]
        set schematic [dict get $plan ports schematic $cell]
        if {[llength $schematic] != [llength $nets]} {
            error "$name has [llength $nets] nets, $cell has [llength $schematic] ports"
        }
        if {![dict exists $plan ports netlist $cell]} {
            error "no .subckt $cell in the netlist"
        }
        set wiring {}
        foreach port [dict get $plan ports netlist $cell] {
            set index [lsearch -exact $schematic $port]
            if {$port in {vee vcc}} {
                lappend wiring ${port}_$name
            } elseif {$index >= 0} {
                lappend wiring [lindex $nets $index]
            } else {
                error "$cell port $port is not in its schematic"
            }
        }
        lappend lines "* $name" "$name $wiring $cell"
        foreach rail {vee vcc} {
            lappend lines {*}[tap_lines $rail $slice [dict get $positions $rail]]
        }
        lappend prints "let i_vee_$name = i(v_sense_vee_$name)" "let i_vcc_$name = -i(v_sense_vcc_$name)"
        lappend names i_vee_$name i_vcc_$name
    }

    lappend prints "let v_reference = v([node vee [dict get $positions vee] [dict get $plan reference]])"
    lappend names v_reference
    set index 0
    foreach tail [dict get $plan tails] {
        lappend prints "let v_tail_[incr index] = v([node vee [dict get $positions vee] [lindex $tail 1]])"
        lappend names v_tail_$index
    }
    lappend lines .control op {*}$prints "print [join $names]" .endc .end
    return [list [join $lines \n] $names]
}

# hand formula: a current I at s on a rail of length L held at both ends lifts x by
# r I min(x, s) (L - max(x, s)) / L
proc rail::superposition {sources length ohm_per_um x} {
    set sum 0.0
    foreach {position current} $sources {
        set sum [expr {$sum + $current * min($x, $position) * ($length - max($x, $position)) / $length}]
    }
    return [expr {$ohm_per_um * $sum}]
}

proc rail::sources {plan values} {
    set sources {}
    foreach slice [dict get $plan slices] {
        set current [dict get $values i_vee_[dict get $slice name]]
        foreach {x share} [dict get $slice vee] {
            lappend sources $x [expr {$share * $current}]
        }
    }
    return $sources
}

# offsets of one state, with the hand figure beside each
proc rail::result {plan values} {
    variable agreement
    set length [dict get $plan length]
    set resistance [dict get $plan resistance vee]
    set sources [sources $plan $values]

    set reference [dict get $values v_reference]
    set hand_reference [superposition $sources $length $resistance [dict get $plan reference]]
    set rows {}
    set index 0
    foreach tail [dict get $plan tails] {
        lassign $tail name x
        set voltage [dict get $values v_tail_[incr index]]
        set hand [superposition $sources $length $resistance $x]
        foreach {simulated by_hand} [list $voltage $hand $reference $hand_reference] {
            if {abs($simulated - $by_hand) > $agreement * abs($by_hand) + 1e-7} {
                error "ladder gives [format %.6f $simulated] V at $x um, the superposition [format %.6f $by_hand] V"
            }
        }
        lappend rows [dict create slice $name x $x vee_mv [expr {$voltage * 1e3}] \
            hand_mv [expr {$hand * 1e3}] offset_mv [expr {abs($voltage - $reference) * 1e3}]]
    }

    set total 0.0
    foreach {x current} $sources {
        set total [expr {$total + $current}]
    }
    return [dict create rows $rows total $total reference_mv [expr {$reference * 1e3}] values $values]
}

# the state that draws the most VEE current
proc rail::largest_state {results} {
    if {[dict size $results] == 0} {
        error "no states simulated"
    }
    set best ""
    dict for {state result} $results {
        if {$best eq "" || [dict get $result total] > [dict get $results $best total]} {
            set best $state
        }
    }
    return $best
}

proc rail::worst {rows} {
    if {[llength $rows] == 0} {
        error "no tails"
    }
    set worst [lindex $rows 0]
    foreach row $rows {
        if {[dict get $row offset_mv] > [dict get $worst offset_mv]} {
            set worst $row
        }
    }
    return $worst
}

# the tail farthest from the bias reference
proc rail::farthest {tails reference} {
    if {[llength $tails] == 0} {
        error "no tails"
    }
    set far [lindex $tails 0]
    foreach tail $tails {
        if {abs([lindex $tail 1] - $reference) > abs([lindex $far 1] - $reference)} {
            set far $tail
        }
    }
    return $far
}

proc rail::write_csv {path plans results} {
    set channel [open $path w]
    puts $channel "row,state,kind,slice,cell,x_um,vee_current_ma,vcc_current_ma,vee_mv,hand_mv,offset_mv"
    dict for {row plan} $plans {
        dict for {state result} [dict get $results $row] {
            set values [dict get $result values]
            foreach slice [dict get $plan slices] {
                set name [dict get $slice name]
                puts $channel [join [list $row $state slice $name [dict get $slice cell] \
                    [format %.2f [dict get $slice left]] \
                    [format %.4f [expr {[dict get $values i_vee_$name] * 1e3}]] \
                    [format %.4f [expr {[dict get $values i_vcc_$name] * 1e3}]] {} {} {}] ,]
            }
            puts $channel [join [list $row $state reference [dict get $plan bias] {} \
                [format %.2f [dict get $plan reference]] {} {} [format %.5f [dict get $result reference_mv]] {} {}] ,]
            foreach tail [dict get $result rows] {
                dict with tail {
                    puts $channel [join [list $row $state tail $slice {} [format %.2f $x] {} {} [format %.5f $vee_mv] \
                        [format %.5f $hand_mv] [format %.5f $offset_mv]] ,]
                }
            }
        }
    }
    close $channel
}

# schematic netlists from xschem, into the run folder
proc rail::schematic {dir cell} {
    variable root
    set folder [file join $dir xschem]
    if {[catch {exec [info nameofexecutable] [file join $root xschem netlist.tcl] $cell $folder 2>@1} message]} {
        error "no schematic netlist of $cell: $message"
    }
    return [ngspice::slurp [file join $folder $cell.spice]]
}

proc rail::number_env {name} {
    global env
    if {![info exists env($name)] || ![string is double -strict $env($name)]} {
        error "$name not set to a number"
    }
    return $env($name)
}

# a row's slices in the schematic's order, at the widths of their committed LEFs
proc rail::row_plan {dir row resistance netlist_ports} {
    variable root
    variable places
    variable merge_um
    lassign [read_chain [schematic $dir $row] $row] instances inputs
    set widths [dict create]
    set schematic_ports [dict create]
    foreach instance $instances {
        set cell [lindex $instance 2]
        if {![dict exists $widths $cell]} {
            dict set widths $cell [lef_width [file join $root lef $cell.lef] $cell]
            dict set schematic_ports $cell [dict get [subckt_ports [schematic $dir $cell]] $cell]
        }
    }
    lassign [floorplan $instances $widths $places] slices length
    set drawn [lef_width [file join $root lef $row.lef] $row]
    if {abs($drawn - $length) > $merge_um} {
        error "slices add up to $length um, $row is drawn $drawn um wide"
    }
    set ports [dict create schematic $schematic_ports netlist $netlist_ports]
    return [list [plan $slices $length $ports $resistance] $inputs]
}

proc rail::simulate {dir row plan inputs header netlist} {
    variable states
    set results [dict create]
    dict for {state drive} $states {
        if {[lsort [string tolower [dict keys $drive]]] ne [lsort $inputs]} {
            error "state $state drives [dict keys $drive], the inputs of $row are $inputs"
        }
        lassign [deck $plan $state $drive $header $netlist] text names
        set path [file join $dir rail.$row.$state.spice]
        set channel [open $path w]
        puts $channel $text
        close $channel
        dict set results $state [result $plan [ngspice::values [ngspice::run $dir [file tail $path]] $names]]
    }
    return $results
}

# currents per slice and the hand figure of each tail, in the state that draws the most
proc rail::report {row plan results} {
    set state [largest_state $results]
    set result [dict get $results $state]
    puts stderr [format "rail: %s, %.1f um, state %s draws %.3f mA from VEE" $row \
        [dict get $plan length] $state [expr {[dict get $result total] * 1e3}]]
    foreach slice [dict get $plan slices] {
        set name [dict get $slice name]
        puts stderr [format "rail:   %-6s %-11s at %6.1f um, VEE %.4f mA, VCC %.4f mA" $name \
            [dict get $slice cell] [dict get $slice left] \
            [expr {[dict get $result values i_vee_$name] * 1e3}] \
            [expr {[dict get $result values i_vcc_$name] * 1e3}]]
    }
    puts stderr [format "rail:   reference at %.1f um, %.4f mV" [dict get $plan reference] \
        [dict get $result reference_mv]]
    foreach tail [dict get $result rows] {
        puts stderr [format "rail:   tail of %s at %.1f um, %.4f mV, superposition %.4f mV, offset %.4f mV" \
            [dict get $tail slice] [dict get $tail x] [dict get $tail vee_mv] [dict get $tail hand_mv] \
            [dict get $tail offset_mv]]
    }
    set worst [worst [dict get $result rows]]
    puts stderr [format "rail: %s worst offset %.4f mV at %.1f um" $row [dict get $worst offset_mv] [dict get $worst x]]
    lassign [farthest [dict get $plan tails] [dict get $plan reference]] name x
    puts stderr [format "rail: %s tail farthest from the reference: %s at %.1f um" $row $name $x]
}

proc rail::main {} {
    global env
    variable root
    variable rows
    variable itf
    lassign [ngspice::bench_env] dir header netlist
    set temp [number_env SIGNOFF_TEMP]
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT not set"
    }

    # rail resistance per um of row
    set template [source [file join $root template slice.tcl]]
    set resistance [dict create]
    foreach rail {vee vcc} {
        lassign [metal $template $rail] name width coefficient
        set sheet [sheet_resistance [file join $env(PDK_ROOT) ihp-sg13g2 $itf] $name]
        dict set resistance $rail [ohm_per_um $sheet $width $coefficient $temp]
        puts stderr [format "rail: %s on %s, %.1f mohm per square at 27 C, %.3f mohm per um at %s C" \
            $rail $name [expr {$sheet * 1e3}] [expr {[dict get $resistance $rail] * 1e3}] $temp]
    }

    ngspice::setup $dir $header
    set netlist_ports [subckt_ports [ngspice::slurp $netlist]]
    set plans [dict create]
    set results [dict create]
    foreach row $rows {
        lassign [row_plan $dir $row $resistance $netlist_ports] plan inputs
        dict set plans $row $plan
        dict set results $row [simulate $dir $row $plan $inputs $header $netlist]
        report $row $plan [dict get $results $row]
    }
    write_csv [file join $dir rail.csv] $plans $results

    # every tail of every row in every state
    dict for {row row_results} $results {
        dict for {state result} $row_results {
            foreach tail [dict get $result rows] {
                puts "vee_offset_mv = [format %.4f [dict get $tail offset_mv]]"
            }
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch rail::main message]} {
        puts stderr "rail: $message"
        exit 1
    }
}
