function = "X = A"
kind = "pseudo-static buffer without its reset nets"

[ports]
A = "input"
X = "output"
VDD = "inout"
VSS = "inout"

[slice]
name = "ms_psbuf_2_s4"
bits = 4
ports = ["A", "X"]
