function = "q = cmd ? i1 : i0"
kind = "retargeter test cell"

[ports]
i0 = "input"
i1 = "input"
cmd = "input"
q = "output"
VDD = "inout"
VSS = "inout"

[slice]
name = "mux2_x1_s4"
bits = 4
ports = ["i0", "i1", "cmd", "q"]
