* inverter with a weak hvt keeper, every size on its limit
.subckt tiny A Y VDD VSS
Xinv_n Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.41 l=0.15
Xinv_p Y A VDD VDD sky130_fd_pr__pfet_01v8
+ w=0.84 l=0.15
Xkeep A Y VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5
.ends tiny
