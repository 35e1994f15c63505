[[corner]]
name = "ss_hot_3v0"
process = "ss"
vdd = 3.0
temp = 85
res = "high"
cap = "high"
law = "flat"
tables = "ss_hot"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.0
temp = 27
law = "flat"
