source [file join [file dirname [info script]] lib slice.tcl]
source [file join [file dirname [info script]] lib row.tcl]

# one bias slice serves the four logic slices of the chain
row::place central_chain {
    xbias cml_bias_2 xef1 cml_ef_2 xdiv1 cml_div2_2 xef2 cml_ef_2 xdiv2 cml_div2_2
}

foreach pin {A A_N} side {0 1} {
    row::track_pin $pin 1 $side 0 input
}
foreach pin {I I_N Q Q_N} index {1 1 2 2} side {0 1 0 1} {
    row::track_pin $pin $index $side 1 output
}
row::supply_pins

slice::finish
quit -noprompt
