* a stand-in for the extracted sky130_fd_sc_hd__mux2_1, with its ports and nothing that needs models
.subckt sky130_fd_sc_hd__mux2_1 A0 A1 S VGND VNB VPB VPWR X
R0 A0 X 1k
R1 A1 X 1k
R2 S VGND 1k
.ends
