.include dff_x1.cdl

.subckt dff_x1_s4 i[0] i[1] i[2] i[3] clk q[0] q[1] q[2] q[3] VDD VSS
Xbit_0 i[0] clk q[0] VDD VSS dff_x1
Xbit_1 i[1] clk q[1] VDD VSS dff_x1
Xbit_2 i[2] clk q[2] VDD VSS dff_x1
Xbit_3 i[3] clk q[3] VDD VSS dff_x1
.ends
