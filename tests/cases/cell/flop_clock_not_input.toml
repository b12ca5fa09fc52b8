[ports]
i = "input"
clk = "inout"
q = "output"

[slice]
name = "dff_x1_s4"
bits = 4
ports = ["i", "clk", "q"]

[flop]
clock = "clk"
data = "i"
output = "q"
