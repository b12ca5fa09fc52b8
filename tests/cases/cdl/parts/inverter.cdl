.SUBCKT inverter Y A VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
.ENDS
