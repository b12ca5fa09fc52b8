function = "X = S ? A1 : A0"
kind = "probe mux"

[ports]
A0 = "input"
A1 = "input"
S = "input"
X = "output"
VDD = "inout"
VSS = "inout"

[slice]
name = "ms_probe_mux_s2"
bits = 2
ports = ["A0", "A1", "X"]
spines = {S = 4}
