function = "Y = !A"
kind = "inverter"
compare = "sky130_fd_sc_hd__inv_1"

[ports]
A = "input"
Y = "output"
VDD = "inout"
VSS = "inout"

[slice]
name = "ms_inv_1_s4"
bits = 4
ports = ["A", "Y"]
