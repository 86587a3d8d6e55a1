* cml_bias_2 and cml_latch_2 in the form of the extracted netlists, without wiring
.subckt cml_bias_2 VB VCC VEE
XQ4 VB VB er VEE npn13g2 nx=1
X5 er VEE VEE rppd l=2.2u w=3.2u
.ends cml_bias_2
.subckt cml_latch_2 D D_N CLK CLK_N Q Q_N VB VCC VEE
X0 VEE emitter VEE rppd l=2.2u w=3.2u
X1 VCC Q_N VEE rppd l=1.72u w=3.4u
X2 VCC Q VEE rppd l=1.72u w=3.4u
XQ2 Q D_N data VEE npn13g2 nx=1
XQ7 tail VB emitter VEE npn13g2 nx=1
XQ5 data CLK tail VEE npn13g2 nx=1
XQ1 Q_N D data VEE npn13g2 nx=1
XQ4 Q Q_N hold VEE npn13g2 nx=1
XQ6 hold CLK_N tail VEE npn13g2 nx=1
XQ3 Q_N Q hold VEE npn13g2 nx=1
Cw0 Q Q_N 7.5e-15
.ends cml_latch_2
