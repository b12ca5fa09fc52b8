.subckt xor2_x0 i0 i1 q VDD VSS
Xi0_nmos0 i0_n i0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xi0_pmos0 i0_n i0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
Xi0_nmos1 VSS i0 _net0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xi0_pmos1 VDD i0 _net1 VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
Xi1_nmos0 _net0 i1 q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xi1_n_pmos _net1 i1_n q VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
Xi0_n_nmos q i0_n _net2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xi0_n_pmos q i0_n _net1 VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
Xi1_n_nmos _net2 i1_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xi1_pmos0 _net1 i1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
Xi1_nmos1 VSS i1 i1_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xi1_pmos1 VDD i1 i1_n VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
.ends
