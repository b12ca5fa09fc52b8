* two pull-downs that the layout cannot tell apart, sized alike
.subckt alike A Y VDD VSS
Xpull_down_a Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xpull_down_b Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xpull_up Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
