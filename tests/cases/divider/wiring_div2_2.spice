* wiring of a divider's nets by hand, in farad
.subckt cml_div2_2 CLK CLK_N I I_N Q Q_N VB VCC VEE
C0 Q Q_N 7e-15
C1 Q VEE 10e-15
C2 Q_N VEE 13e-15
C3 I I_N 8e-15
C4 I VEE 14e-15
C5 I_N VEE 12e-15
C6 xmaster_tail VEE 7.0e-15
C7 xslave_tail VEE 7.5e-15
C8 xmaster_data VEE 5.0e-15
C9 xmaster_hold VEE 5.5e-15
C10 xmaster_emitter VEE 5.2e-15
C11 xslave_data VEE 5.3e-15
C12 xslave_hold VEE 5.6e-15
C13 xslave_emitter VEE 5.1e-15
.ends cml_div2_2
