kind = "analog"
kit = "sky130"

[[spec]]
name = "flatness"
figure = "zin.flat_dev_pct"
max = fifteen
cell = "neg_inductor"
