[ports]
i = "input"
nq = "output"

[slice]
name = "inv_x1_s4"
bits = 4
ports = ["i", "nq"]
