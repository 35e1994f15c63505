[[corner]]
name = "ff_hot_3v6"
process = "ff"
vdd = 3.6
temp = 85
res = "low"
cap = "low"
law = "flat"
tables = "ff_warm"
