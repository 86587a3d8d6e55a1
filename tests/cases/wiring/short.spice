* short line
.subckt pair Q Q_N VEE
Cw0 Q VEE
.ends pair
