[cell]
name = "ms_psbuf_2"
