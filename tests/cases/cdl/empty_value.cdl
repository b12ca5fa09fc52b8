.subckt one A Y VDD VSS
Xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=
.ends
