* cml_div2_2, cut down from an extracted netlist
.subckt cml_div2_2 CLK CLK_N I I_N Q Q_N VB VCC VEE
X0 VEE emitter VEE rppd l=2.2u w=3.2u
X1 VCC I VEE rppd l=1.72u w=3.4u
XQ1 I CLK tail VEE npn13g2 nx=1
XQ7 tail VB emitter
+ VEE npn13g2 nx=1
Cw0 CLK CLK_N 8e-15
Cw1 I I_N 2.5e-15
Cw2 tail VEE 1e-15
Rfloat0 net_0_33_05_m2 0 1e15
.ends cml_div2_2
