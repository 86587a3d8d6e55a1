* cml_ef_2 whose outputs stand still at the L1 mid level, and cml_bias_2 as a fixed VB
.subckt cml_bias_2 VB VCC VEE
vbias VB VEE 1.3
.ends cml_bias_2

.subckt cml_ef_2 A A_N Y Y_N VB VCC VEE
bout Y VEE v=v(VCC)-1.05
bout_n Y_N VEE v=v(VCC)-1.05
.ends cml_ef_2
