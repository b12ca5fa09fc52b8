function = "nq = !(i0 & i1)"
kind = "retargeter test cell"

[ports]
nq = "output"
i0 = "input"
i1 = "input"
VDD = "inout"
VSS = "inout"

[slice]
name = "nand2_x1_s4"
bits = 4
ports = ["nq", "i0", "i1"]
