* fixed currents: 2 mA through the bias slice, 10 mA through the load slice
.subckt rail_bias VB VCC VEE
i_bias VCC VEE 2m
r_vb VB VEE 1meg
.ends

* ports in another order than the schematic's
.subckt rail_load VEE VCC VB A_N A
i_load VCC VEE 10m
r_input A A_N 1k
r_vb VB VEE 1meg
.ends
