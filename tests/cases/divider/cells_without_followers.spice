* dividers of drives 3 and 4, a follower of drive 3 only
.subckt cml_bias_2 VB VCC VEE
XQ4 VB VB er VEE npn13g2 nx=1
.ends
.subckt cml_ef_2 A A_N Y Y_N VB VCC VEE
XQ1 VCC A Y VEE npn13g2 nx=1
.ends
.subckt cml_ef_3 A A_N Y Y_N VB VCC VEE
XQ1 VCC A Y VEE npn13g2 nx=1
.ends
.subckt cml_div2_3 CLK CLK_N I I_N Q Q_N VB VCC VEE
XQ7 tail VB emitter VEE npn13g2 nx=1
XR3 emitter VEE VEE rppd l=2.2u w=3.2u
.ends
.subckt cml_div2_4 CLK CLK_N I I_N Q Q_N VB VCC VEE
XQ7A tail VB emitter_a VEE npn13g2 nx=1
XR3A emitter_a VEE VEE rppd l=2.2u w=3.2u
.ends
