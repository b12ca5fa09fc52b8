.include mux2_x1.cdl

.subckt mux2_x1_s4 i0[0] i0[1] i0[2] i0[3] i1[0] i1[1] i1[2] i1[3] cmd[0] cmd[1] cmd[2] cmd[3] q[0] q[1] q[2] q[3] VDD VSS
Xbit_0 i0[0] i1[0] cmd[0] q[0] VDD VSS mux2_x1
Xbit_1 i0[1] i1[1] cmd[1] q[1] VDD VSS mux2_x1
Xbit_2 i0[2] i1[2] cmd[2] q[2] VDD VSS mux2_x1
Xbit_3 i0[3] i1[3] cmd[3] q[3] VDD VSS mux2_x1
.ends
