[ports]
i = "input"
clk = "input"
q = "output"

[slice]
name = "dff_x1_s4"
bits = 4
ports = ["i", "clk", "q"]

[flop]
clock = "clk"
output = "q"
