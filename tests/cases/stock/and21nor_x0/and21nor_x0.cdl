.subckt and21nor_x0 i0 i1 i2 nq VDD VSS
Xi0_nmos VSS i0 _net1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xi0_pmos _net0 i0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
Xi1_nmos _net1 i1 nq VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xi1_pmos VDD i1 _net0 VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
Xi2_nmos nq i2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xi2_pmos _net0 i2 nq VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
.ends
