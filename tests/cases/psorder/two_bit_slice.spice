* ms_psbuf_2_s4 cut to two bits, fewer than the plan drives
.subckt ms_psbuf_2_s4 A[0] A[1] X[0] X[1] VDD VSS
R0 A[0] X[0] 1k
.ends ms_psbuf_2_s4
