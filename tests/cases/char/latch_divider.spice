* cml_div2_2 from two extracted cml_latch_2, with the wiring that the drawn divider adds on each output
.subckt latch_divider CLK CLK_N I I_N Q Q_N VB VCC VEE
xmaster I_N I CLK_N CLK Q Q_N VB VCC VEE cml_latch_2
xslave Q Q_N CLK CLK_N I I_N VB VCC VEE cml_latch_2
cwire_i I VEE {wire_i}
cwire_i_n I_N VEE {wire_i_n}
cwire_q Q VEE {wire_q}
cwire_q_n Q_N VEE {wire_q_n}
.ends
