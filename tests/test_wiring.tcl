source [file join $root char wiring.tcl]
set wiring_cases [file join $cases wiring]

proc wiring_fixture {name} {
    set channel [open [file join $::wiring_cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# hand values: Q has 3 fF to VEE, 2 fF to Q_N and 1 fF to x1
case wiring_hand_values {
    set figures [wiring::of_net [wiring::capacitors [wiring_fixture pair.spice]] Q Q_N]
    check {abs([dict get $figures total] - 6e-15) < 1e-21}
    check {abs([dict get $figures pair] - 2e-15) < 1e-21}
    check {abs([dict get $figures other] - 4e-15) < 1e-21}
}

case wiring_node_order {
    set first [wiring::of_net {{Q Q_N 2e-15} {Q VEE 3e-15}} Q Q_N]
    set second [wiring::of_net {{Q_N Q 2e-15} {VEE Q 3e-15}} Q Q_N]
    check {$first eq $second}
}

case wiring_complement_side {
    set figures [wiring::of_net [wiring::capacitors [wiring_fixture pair.spice]] Q_N Q]
    check {abs([dict get $figures total] - 6e-15) < 1e-21}
    check {abs([dict get $figures pair] - 2e-15) < 1e-21}
}

case wiring_report_table {
    set table [wiring::report [file join $wiring_cases pair.spice] {Q Q_N}]
    check {[string match "*| Q | 6.00 | 2.00 | 4.00 |*" $table]} $table
    check {[string match "*| Q_N | 6.00 | 2.00 | 4.00 |*" $table]} $table
}

case wiring_garbled_value {
    raises {wiring::capacitors [wiring_fixture garbled.spice]} "garbled capacitance*"
}

case wiring_short_line {
    raises {wiring::capacitors [wiring_fixture short.spice]} "unparsed capacitor line*"
}

case wiring_no_subckt {
    raises {wiring::capacitors "Cw0 Q VEE 1e-15"} "no .subckt*"
}

case wiring_net_without_capacitance {
    raises {wiring::of_net [wiring::capacitors [wiring_fixture pair.spice]] D D_N} "no wiring capacitance on net D"
}

case wiring_missing_netlist {
    raises {wiring::report [file join $wiring_cases none.spice] {Q Q_N}} "*not found"
}
