.subckt mux2_x1 i0 i1 cmd q VDD VSS
Xcmd_inv_nmos cmd_n cmd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xcmd_inv_pmos cmd_n cmd VDD VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
Xi0_nmos VSS i0 _net0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xi0_pmos VDD i0 _net1 VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
Xcmd_n_npass _net0 cmd_n _q_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xcmd_ppass _net1 cmd _q_n VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
Xcmd_npass _q_n cmd _net2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xcmd_n_ppass _q_n cmd_n _net3 VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
Xi1_nmos _net2 i1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xi1_pmos _net3 i1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
Xq_n_inv_nmos VSS _q_n q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xq_n_inv_pmos VDD _q_n q VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
.ends
