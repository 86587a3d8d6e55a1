* cml_ef_2 with a port that no deck connects
.subckt cml_bias_2 VB VCC VEE
vbias VB VEE 1.3
.ends cml_bias_2

.subckt cml_ef_2 A A_N Y Y_N VB VCC VEE SPARE
bout Y VEE v=v(A)-0.9
bout_n Y_N VEE v=v(A_N)-0.9
.ends cml_ef_2
