[slice]
name = "ms_psmux2_1_s4"
bits = 4
ports = ["A0", "A1", "S", "X"]
spines = {S = 8}
