[[corner]]
name = "ss_hot_unit"
process = "ss"
vdd = "3.3V"
temp = 85
res = "high"
cap = "high"
law = "flat"
tables = "ss_hot"
