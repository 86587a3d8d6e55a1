* a drive 2 divider whose two tails have no degeneration to VEE
.subckt cml_bias_2 VB VCC VEE
XQ4 VB VB er VEE npn13g2 nx=1
.ends
.subckt cml_ef_2 A A_N Y Y_N VB VCC VEE
XQ1 VCC A Y VEE npn13g2 nx=1
.ends
.subckt cml_div2_2 CLK CLK_N I I_N Q Q_N VB VCC VEE
XQ7 tail VB emitter VEE npn13g2 nx=1
XQ17 tail2 VB emitter2 VEE npn13g2 nx=1
XR13 emitter2 tail VEE rppd l=2.2e-6 w=3.2e-6
.ends
