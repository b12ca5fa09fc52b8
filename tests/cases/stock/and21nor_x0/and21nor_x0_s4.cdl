.include and21nor_x0.cdl

.subckt and21nor_x0_s4 i0[0] i0[1] i0[2] i0[3] i1[0] i1[1] i1[2] i1[3] i2[0] i2[1] i2[2] i2[3] nq[0] nq[1] nq[2] nq[3] VDD VSS
Xbit_0 i0[0] i1[0] i2[0] nq[0] VDD VSS and21nor_x0
Xbit_1 i0[1] i1[1] i2[1] nq[1] VDD VSS and21nor_x0
Xbit_2 i0[2] i1[2] i2[2] nq[2] VDD VSS and21nor_x0
Xbit_3 i0[3] i1[3] i2[3] nq[3] VDD VSS and21nor_x0
.ends
