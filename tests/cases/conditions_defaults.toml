[[corner]]
name = "ss_cold_plain"
process = "ss"
temp = -40
res = "high"
cap = "high"
tables = "ss_cold"
