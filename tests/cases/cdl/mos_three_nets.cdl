.subckt one A Y VDD VSS
Mn Y A VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
