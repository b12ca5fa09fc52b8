.subckt ms_psbuf_2_s4 A[0] A[1] A[2] A[3] X[0] X[1] X[2] X[3] VDD VSS
R0 A[0] X[0] 1k
R1 A[1] X[1] 1k
R2 A[2] X[2] 1k
R3 A[3] X[3] 1k
R4 VDD VSS 1meg
.ends
