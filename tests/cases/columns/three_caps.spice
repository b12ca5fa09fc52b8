* three capacitors of 1, 2 and 0.5 fF and a transistor line
.subckt tiny A X VDD VSS
X0 X A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Cw0 A VSS 1e-15
cw1 X VSS 2.0e-15
Cw2 A X 5e-16
.ends
