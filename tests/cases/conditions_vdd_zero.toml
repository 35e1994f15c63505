[[corner]]
name = "ss_hot_off"
process = "ss"
vdd = 0
temp = 85
res = "high"
cap = "high"
law = "flat"
tables = "ss_hot"
