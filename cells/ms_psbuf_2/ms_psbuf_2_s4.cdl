.include ms_psbuf_2.cdl

.subckt ms_psbuf_2_s4 A[0] A[1] A[2] A[3] X[0] X[1] X[2] X[3] VDD VSS
Xbit_0 A[0] X[0] VDD VSS ms_psbuf_2
Xbit_1 A[1] X[1] VDD VSS ms_psbuf_2
Xbit_2 A[2] X[2] VDD VSS ms_psbuf_2
Xbit_3 A[3] X[3] VDD VSS ms_psbuf_2
.ends
