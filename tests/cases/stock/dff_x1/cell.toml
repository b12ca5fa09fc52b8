kind = "retargeter test cell"

[ports]
i = "input"
clk = "input"
q = "output"
VDD = "inout"
VSS = "inout"

[slice]
name = "dff_x1_s4"
bits = 4
ports = ["i", "q"]
spines = {clk = 3}

[flop]
clock = "clk"
data = "i"
output = "q"
