.include xor2_x0.cdl

.subckt xor2_x0_s4 i0[0] i0[1] i0[2] i0[3] i1[0] i1[1] i1[2] i1[3] q[0] q[1] q[2] q[3] VDD VSS
Xbit_0 i0[0] i1[0] q[0] VDD VSS xor2_x0
Xbit_1 i0[1] i1[1] q[1] VDD VSS xor2_x0
Xbit_2 i0[2] i1[2] q[2] VDD VSS xor2_x0
Xbit_3 i0[3] i1[3] q[3] VDD VSS xor2_x0
.ends
