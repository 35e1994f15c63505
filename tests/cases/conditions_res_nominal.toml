[[corner]]
name = "ff_cold_nominal"
process = "ff"
vdd = 3.3
temp = -40
res = "nominal"
cap = "low"
law = "flat"
tables = "ff_cold"
