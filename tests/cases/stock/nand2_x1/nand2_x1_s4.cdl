.include nand2_x1.cdl

.subckt nand2_x1_s4 nq[0] nq[1] nq[2] nq[3] i0[0] i0[1] i0[2] i0[3] i1[0] i1[1] i1[2] i1[3] VDD VSS
Xbit_0 nq[0] i0[0] i1[0] VDD VSS nand2_x1
Xbit_1 nq[1] i0[1] i1[1] VDD VSS nand2_x1
Xbit_2 nq[2] i0[2] i1[2] VDD VSS nand2_x1
Xbit_3 nq[3] i0[3] i1[3] VDD VSS nand2_x1
.ends
