* a stand-in for an extracted two-bit ms_psmux2_1_s4, with its ports and nothing that needs models
.subckt ms_psmux2_1_s4 A0[0] A0[1] A1[0] A1[1] S X[0] X[1] VDD VSS
R0 A0[0] X[0] 1k
R1 A0[1] X[1] 1k
R2 A1[0] X[0] 1k
R3 A1[1] X[1] 1k
R4 S VSS 1k
.ends ms_psmux2_1_s4
