* ms_psbuf_2_s4 with a port that the bench neither drives nor loads
.subckt ms_psbuf_2_s4 A[0] A[1] A[2] A[3] X[0] X[1] X[2] X[3] EN VDD VSS
R0 A[0] X[0] 1k
.ends ms_psbuf_2_s4
