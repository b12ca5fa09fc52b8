function = "y = !((a & b) | c)"
kind = "retargeter test cell"

[ports]
a = "input"
b = "input"
c = "input"
y = "output"
VDD = "inout"
VSS = "inout"

[slice]
name = "aoi21_s4"
bits = 4
ports = ["a", "b", "c", "y"]
