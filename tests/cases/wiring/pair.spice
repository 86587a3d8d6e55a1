* two wires of a pair with hand-set capacitances
.subckt pair Q Q_N VEE
Cw0 Q VEE 3e-15
Cw1 Q_N Q 2e-15
Cw2 x1 Q 1e-15
Cw3 Q_N VEE 4e-15
Rfloat0 x1 0 1e15
.ends pair
