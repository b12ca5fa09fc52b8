function = "X = A & Y"
kind = "probe buffer"

[ports]
A = "input"
X = "output"
Y = "output"
VDD = "inout"
VSS = "inout"

[slice]
name = "ms_probe_s2"
bits = 2
ports = ["A", "X"]
