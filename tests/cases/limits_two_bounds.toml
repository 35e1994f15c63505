kind = "analog"
kit = "sky130"

[[spec]]
name = "q_band"
figure = "zin.q_min"
min = 3
max = 9
cell = "neg_inductor"
