[[corner]]
name = "ss_cold_3v6"
process = "ss"
vdd = 3.6
temp = -40
res = "high"
cap = "high"
law = "flat"
tables = "ff_cold"
