[slice]
name = "ms_psbuf_2_s4"
bits = 4
ports = ["A", "X"
