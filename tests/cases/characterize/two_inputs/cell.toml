function = "X = A & B"
kind = "probe buffer"

[ports]
A = "input"
B = "input"
X = "output"
VDD = "inout"
VSS = "inout"

[slice]
name = "ms_probe_s2"
bits = 2
ports = ["A", "X"]
