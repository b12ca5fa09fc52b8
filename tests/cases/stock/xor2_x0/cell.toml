function = "q = i0 ^ i1"
kind = "retargeter test cell"

[ports]
i0 = "input"
i1 = "input"
q = "output"
VDD = "inout"
VSS = "inout"

[slice]
name = "xor2_x0_s4"
bits = 4
ports = ["i0", "i1", "q"]
