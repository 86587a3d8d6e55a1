[[cell]]
name = "plain_2"
ports = "A A_N Y Y_N VCC VEE"
fixture = "x_helper VB VCC VEE helper_2"
levels = {A = ["vdd - 0.3", "vdd"], A_N = ["vdd - 0.3", "vdd"]}
bias = {VB = "open"}
