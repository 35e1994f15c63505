* block that calls a subcircuit nobody defines
.subckt neg_inductor port vtune vdd vss
xmissing port vss missing_cell
.ends neg_inductor
