.subckt nand2_x1 nq i0 i1 VDD VSS
Xi0_nmos VSS i0 _net0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xi0_pmos VDD i0 nq VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
Xi1_nmos _net0 i1 nq VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xi1_pmos nq i1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
.ends
