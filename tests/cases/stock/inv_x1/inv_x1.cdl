.subckt inv_x1 i nq VDD VSS
Xnmos VSS i nq VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xpmos VDD i nq VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
.ends
