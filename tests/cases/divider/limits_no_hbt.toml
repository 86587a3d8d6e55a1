kind = "cells"

[[corner]]
name = "tt"
process = "tt"
res = "typ"
cap = "typ"
vdd = 3.3
temp = 25
