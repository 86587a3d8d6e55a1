kind = "cells"
kit = "nokit"

[[corner]]
name = "tt"
process = "tt"
res = "typ"
cap = "typ"
hbt = "typ"
vdd = 3.3
temp = 25

[[corner]]
name = "cold"
process = "ff"
res = "bcs"
cap = "bcs"
hbt = "bcs"
vdd = 3.465
temp = -40
params = {vddio = 3.0}

[[spec]]
name = "swing"
figure = "swing.swing_v"
min = 0.25
at = {vdd = [3.135, 3.3, 3.465]}
