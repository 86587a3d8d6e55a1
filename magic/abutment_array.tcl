source [file join [file dirname [info script]] lib slice.tcl]
source [file join [file dirname [info script]] lib row.tcl]

# every ordered pair of slices meets once, except a divider left of a latch or a
# divider, whose clock pair would take the divider's L0 output; the followers and
# the order keep every clock at L1
row::place abutment_array {
    bias1 cml_bias_2 bias2 cml_bias_2 ef1 cml_ef_2 latch1 cml_latch_2 latch2 cml_latch_2
    bias3 cml_bias_2 latch3 cml_latch_2 div1 cml_div2_2 ef2 cml_ef_2 div2 cml_div2_2
    bias4 cml_bias_2 ef3 cml_ef_2 bias5 cml_bias_2 div3 cml_div2_2 ef4 cml_ef_2
    latch4 cml_latch_2 ef5 cml_ef_2 ef6 cml_ef_2 bias6 cml_bias_2
}

foreach input {A A_N D D_N} output {Y Y_N Q Q_N} index {1 1 2 2} side {0 1 0 1} {
    row::track_pin $input $index $side 0 input
    row::track_pin $output $index $side 1 output
}
row::supply_pins

slice::finish
quit -noprompt
