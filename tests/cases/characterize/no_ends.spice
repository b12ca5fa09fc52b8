.subckt ms_probe_s2 A[0] A[1] X[0] X[1] VDD VSS
R0 A[0] X[0] 1k
