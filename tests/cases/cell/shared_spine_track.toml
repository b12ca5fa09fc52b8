[slice]
name = "ms_mbdff4_1_s4"
bits = 4
ports = ["D", "CLK", "Q"]
spines = {ck = 3, ckb = 3}
