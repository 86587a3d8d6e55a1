* cml_ef_2 as a first-order low-pass of 100 GHz on Y and 110 GHz on Y_N behind
* ideal buffers that shift by 0.9 V, and cml_bias_2 as a fixed VB
.subckt cml_bias_2 VB VCC VEE
vbias VB VEE 1.3
.ends cml_bias_2

.subckt cml_ef_2 A A_N Y Y_N VB VCC VEE
ein in VEE A VEE 1
rfilter in filtered 1k
cfilter filtered VEE 1.591549f
bout Y VEE v=v(filtered)-0.9
ein_n in_n VEE A_N VEE 1
rfilter_n in_n filtered_n 1k
cfilter_n filtered_n VEE 1.446863f
bout_n Y_N VEE v=v(filtered_n)-0.9
.ends cml_ef_2
