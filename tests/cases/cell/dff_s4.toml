[slice]
name = "ms_dff_1_s4"
bits = 4
ports = ["D", "Q"]
spines = {CLK = 3}
