.subckt dff_x1 i clk q VDD VSS
Xclk_nmos _clk_n clk VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xclk_pmos _clk_n clk VDD VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
Xclk_n_nmos0 VSS _clk_n _clk_buf VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xclk_n_pmos0 VDD _clk_n _clk_buf VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
Xi_nmos _u i VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xi_pmos _u i VDD VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
Xu_nmos VSS _u _net0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xu_pmos VDD _u _net1 VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
Xclk_n_nmos1 _net0 _clk_n _dff_m VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xclk_buf_pmos0 _net1 _clk_buf _dff_m VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
Xclk_buf_nmos0 _dff_m _clk_buf _net2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xclk_n_pmos1 _dff_m _clk_n _net3 VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
Xy_nmos _net2 _y VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xy_pmos _net3 _y VDD VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
Xdff_m_nmos VSS _dff_m _y VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdff_m_pmos VDD _dff_m _y VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
Xclk_buf_nmos1 _y _clk_buf _dff_s VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xclk_n_pmos2 _y _clk_n _dff_s VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
Xclk_n_nmos2 _dff_s _clk_n _net4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xclk_buf_pmos1 _dff_s _clk_buf _net5 VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
Xq_nmos _net4 q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xq_pmos _net5 q VDD VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
Xdff_s_nmos VSS _dff_s q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdff_s_pmos VDD _dff_s q VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
.ends
