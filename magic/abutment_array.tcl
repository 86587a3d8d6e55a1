source [file join [file dirname [info script]] lib slice.tcl]
source [file join [file dirname [info script]] lib row.tcl]

# Every ordered pair of slices that a legal circuit can hold meets at least once. A
# divider never stands left of a latch or a divider, whose clock pair would take its L0
# output, and a follower never stands right of a follower or a latch, whose L1 output
# would leave the follower about 1.9 V of VCE. Each bias slice has at most four logic
# slices beside it.
row::place abutment_array {
    bias1 cml_bias_2 ef1 cml_ef_2 div1 cml_div2_2 ef2 cml_ef_2 div2 cml_div2_4
    bias2 cml_bias_2 ef3 cml_ef_4 div3 cml_div2_2 ef4 cml_ef_2
    bias3 cml_bias_2 latch1 cml_latch_4 div4 cml_div2_4 ef5 cml_ef_4 latch2 cml_latch_2
    div5 cml_div2_4 ef6 cml_ef_4 bias4 cml_bias_2 latch3 cml_latch_2
    bias5 cml_bias_2 div6 cml_div2_4 ef7 cml_ef_2 latch4 cml_latch_4 latch5 cml_latch_2
    div7 cml_div2_2 ef8 cml_ef_4 latch6 cml_latch_4 div8 cml_div2_2
    bias6 cml_bias_2 bias7 cml_bias_2 ef9 cml_ef_4 div9 cml_div2_4 ef10 cml_ef_2
    latch7 cml_latch_2 latch8 cml_latch_2 latch9 cml_latch_4 latch10 cml_latch_4
    bias8 cml_bias_2 div10 cml_div2_2
}

foreach input {A A_N} output {I I_N} side {0 1} {
    row::track_pin $input 1 $side 0 input
    row::track_pin $output 1 $side 1 output
}
row::supply_pins

slice::finish
quit -noprompt
