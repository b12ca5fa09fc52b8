.include inv_x1.cdl

.subckt inv_x1_s4 i[0] i[1] i[2] i[3] nq[0] nq[1] nq[2] nq[3] VDD VSS
Xbit_0 i[0] nq[0] VDD VSS inv_x1
Xbit_1 i[1] nq[1] VDD VSS inv_x1
Xbit_2 i[2] nq[2] VDD VSS inv_x1
Xbit_3 i[3] nq[3] VDD VSS inv_x1
.ends
