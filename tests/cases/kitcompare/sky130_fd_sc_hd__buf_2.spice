* a stand-in for the extracted sky130_fd_sc_hd__buf_2, with its ports and nothing that needs models
.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
R0 A X 1k
.ends
