* nets of a drive 4 latch with hand-set wiring in fF against tests/cases/datasheet/projection.txt
.subckt latch4 D D_N CLK CLK_N Q Q_N VB VCC VEE
C0 Q Q_N 10.51e-15
C1 Q VEE 17.58e-15
C2 Q_N VEE 11.08e-15
C3 tail VEE 9.21e-15
C4 data VEE 7.39e-15
C5 hold VEE 5.69e-15
C6 emitter_a VEE 7.41e-15
C7 emitter_b VEE 5.71e-15
.ends latch4
