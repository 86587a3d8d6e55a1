* plain elements whose figures follow by hand
.subckt plain_2 A A_N Y Y_N VCC VEE
C1 A VEE 10f
C2 A_N VEE 20f
C3 VCC A 5f
R1 A Y 1k
R2 A_N Y_N 1k
R3 VCC VEE 3.3k
.ends plain_2
