* no capacitor at all
.subckt tiny A X VDD VSS
X0 X A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
