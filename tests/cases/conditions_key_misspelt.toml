[[corner]]
name = "ff_cold_lw"
process = "ff"
vdd = 3.3
temp = -40
res = "low"
cap = "low"
lw = "kit"
tables = "ff_cold"
