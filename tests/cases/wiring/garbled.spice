* garbled
.subckt pair Q Q_N VEE
Cw0 Q VEE 3e-1x
.ends pair
