source [file join [file dirname [info script]] lib slice.tcl]
source [file join [file dirname [info script]] lib row.tcl]

# every ordered pair of slices meets once; the one follower ahead of the latches
# keeps their clocks at L1
row::place abutment_array {
    bias1 cml_bias_2 bias2 cml_bias_2 ef1 cml_ef_2 latch1 cml_latch_2 latch2 cml_latch_2
    bias3 cml_bias_2 latch3 cml_latch_2 ef2 cml_ef_2 ef3 cml_ef_2 bias4 cml_bias_2
}

foreach input {A A_N D D_N} output {Y Y_N Q Q_N} index {1 1 2 2} side {0 1 0 1} {
    row::track_pin $input $index $side 0 input
    row::track_pin $output $index $side 1 output
}
row::supply_pins

slice::finish
quit -noprompt
