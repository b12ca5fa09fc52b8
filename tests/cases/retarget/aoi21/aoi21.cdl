.subckt aoi21 a b c y VDD VSS
Xa_nmos VSS a stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xa_pmos pull_up a VDD VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
Xb_nmos stack b y VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xb_pmos VDD b pull_up VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
Xc_nmos y c VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xc_pmos pull_up c y VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
.ends
