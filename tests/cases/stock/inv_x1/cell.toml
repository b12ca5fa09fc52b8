function = "nq = !i"
kind = "retargeter test cell"

[ports]
i = "input"
nq = "output"
VDD = "inout"
VSS = "inout"

[slice]
name = "inv_x1_s4"
bits = 4
ports = ["i", "nq"]
