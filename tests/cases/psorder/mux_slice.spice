* a stand-in for the extracted ms_psmux2_1_s4, with its ports and nothing that needs models
.subckt ms_psmux2_1_s4 A0[0] A0[1] A0[2] A0[3] A1[0] A1[1] A1[2] A1[3] S X[0] X[1] X[2] X[3] VDD VSS
R0 A0[0] X[0] 1k
R1 A0[1] X[1] 1k
R2 A0[2] X[2] 1k
R3 A0[3] X[3] 1k
R4 A1[0] X[0] 1k
R5 A1[1] X[1] 1k
R6 A1[2] X[2] 1k
R7 A1[3] X[3] 1k
R8 S VSS 1k
.ends ms_psmux2_1_s4
