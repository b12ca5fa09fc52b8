* a netlist that holds no slice of the psorder table
.subckt ms_dff_1_s4 D[0] Q[0] CLK VDD VSS
R0 D[0] Q[0] 1k
.ends ms_dff_1_s4
