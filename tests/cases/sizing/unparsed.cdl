.subckt ms_psbuf_2 A X VDD VSS
Xpull_up X intr VDD VDD sky130_fd_pr__pfet_01v8 w=2.66 l=0.15
Xpull_down X intf VSS VSS sky130_fd_pr__nfet_01v8 w=2.1
Xweak_up X weak VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.74 l=0.15
.ends
