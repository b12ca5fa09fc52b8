* a mux slice whose select pin the extraction wrote in lower case
.subckt ms_probe_mux_s2 A0[0] A0[1] a1[0] a1[1] s X[0] X[1] VDD VSS
R0 A0[0] X[0] 1k
.ends
