* cml_latch_4 without the cml_ef_4 that clocks it
.subckt cml_bias_2 VB VCC VEE
vbias VB VEE 1.3
.ends cml_bias_2

.subckt cml_latch_4 D D_N CLK CLK_N Q Q_N VB VCC VEE
XQ7 tail VB emitter VEE npn13g2 nx=1
X0 VEE emitter VEE rppd l=2.2u w=3.2u
.ends cml_latch_4
