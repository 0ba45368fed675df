[[corner]]
name = "ss_cold_bcs"
process = "ss"
vdd = 1.08
temp = -20
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "ff_hot_bcs"
process = "ff"
vdd = 1.08
temp = 85
