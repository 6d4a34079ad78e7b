netlist = "balance_{cell}.spice"
pair_limit_pct = 3.0 %
