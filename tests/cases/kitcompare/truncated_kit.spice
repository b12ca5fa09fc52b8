* sky130_fd_sc_hd__buf_2 cut off before its .ends
.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
R0 A X 1k
