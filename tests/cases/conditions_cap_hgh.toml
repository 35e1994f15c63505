[[corner]]
name = "ss_hot_hgh"
process = "ss"
vdd = 3.3
temp = 85
res = "high"
cap = "hgh"
law = "flat"
tables = "ss_hot"
