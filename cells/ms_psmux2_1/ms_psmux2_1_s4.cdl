.include ms_psmux2_1.cdl

.subckt ms_psmux2_1_s4 A0[0] A0[1] A0[2] A0[3] A1[0] A1[1] A1[2] A1[3] S X[0] X[1] X[2] X[3] VDD VSS
Xbit_0 A0[0] A1[0] S X[0] VDD VSS ms_psmux2_1
Xbit_1 A0[1] A1[1] S X[1] VDD VSS ms_psmux2_1
Xbit_2 A0[2] A1[2] S X[2] VDD VSS ms_psmux2_1
Xbit_3 A0[3] A1[3] S X[3] VDD VSS ms_psmux2_1
.ends
