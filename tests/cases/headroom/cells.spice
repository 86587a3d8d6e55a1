* cml_ef_2, extracted by Magic
.subckt cml_ef_2 A A_N Y Y_N VB VCC VEE
X0 Y_N VEE VEE rppd l=13.3u w=3.2u
X1 Y VEE VEE rppd l=13.3u w=3.2u
XQ2 VCC A_N Y_N VEE npn13g2 nx=1
XQ1 VCC A Y VEE npn13g2 nx=1
.ends cml_ef_2
* cml_bias_2, extracted by Magic
.subckt cml_bias_2 VB VCC VEE
X0 net_4_55_44_6 net_2_75_34_52 VEE rppd l=9.65u w=0.5u
X1 b m VEE rppd l=9.8u w=0.85u
X2 VCC hc VEE rppd l=5.3u w=3.2u
X3 net_4_55_44_6 net_6_35_34_52 VEE rppd l=9.65u w=0.5u
X4 b VEE VEE rppd l=8.6u w=0.85u
X5 VCC s VEE rppd l=8.4u w=1.5u
X6 er VEE VEE rppd l=2.2u w=3.2u
X7 b net_6_35_34_52 VEE rppd l=9.65u w=0.5u
X8 VCC net_2_75_34_52 VEE rppd l=9.65u w=0.5u
XQ4 VB VB er VEE npn13g2 nx=1
XQ1 s s m VEE npn13g2 nx=1
XQ2 m b VEE VEE npn13g2 nx=1
XQ3 hc s VB VEE npn13g2 nx=1
.ends cml_bias_2

* cml_latch_2, extracted by Magic, capacitors left out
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
.ends cml_latch_2
