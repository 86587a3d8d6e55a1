.subckt rail_bias VB VCC VEE
.ends
.subckt rail_load A A_N VB VCC VEE
.ends
