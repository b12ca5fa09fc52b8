function = "nq = !((i0 & i1) | i2)"
kind = "retargeter test cell"

[ports]
i0 = "input"
i1 = "input"
i2 = "input"
nq = "output"
VDD = "inout"
VSS = "inout"

[slice]
name = "and21nor_x0_s4"
bits = 4
ports = ["i0", "i1", "i2", "nq"]
