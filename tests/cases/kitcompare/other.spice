* a netlist that holds no slice the bench knows
.subckt ms_other_s4 A[0] X[0] VDD VSS
R0 A[0] X[0] 1k
.ends ms_other_s4
