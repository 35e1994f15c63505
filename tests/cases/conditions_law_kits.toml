[[corner]]
name = "ff_cold_kits"
process = "ff"
vdd = 3.3
temp = -40
res = "low"
cap = "low"
law = "kits"
tables = "ff_cold"
