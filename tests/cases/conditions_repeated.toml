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
name = "ss_hot_3v0"
process = "ss"
vdd = 3.6
temp = 85
res = "high"
cap = "high"
law = "flat"
tables = "ss_hot"
