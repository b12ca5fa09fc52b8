.subckt ms_psmux2_1 A0 A1 S X VDD VSS
Xselect_n sbar S VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xselect_p sbar S VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xpass0_n A0 sbar data VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
Xpass0_p A0 S data VDD sky130_fd_pr__pfet_01v8 w=1.33 l=0.15
Xpass1_n A1 S data VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
Xpass1_p A1 sbar data VDD sky130_fd_pr__pfet_01v8 w=1.33 l=0.15
Xrise_enable intr outr rise_mid VSS sky130_fd_pr__nfet_01v8 w=1.05 l=0.15
Xrise_input rise_mid data VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
Xrise_reset intr outr VDD VDD sky130_fd_pr__pfet_01v8 w=1.33 l=0.15
Xrise_keeper intr intf VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.17
Xfall_enable intf outf fall_mid VDD sky130_fd_pr__pfet_01v8 w=1.33 l=0.15
Xfall_input fall_mid data VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
Xfall_reset intf outf VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xfall_keeper intf intr VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.97
Xpull_up X intr VDD VDD sky130_fd_pr__pfet_01v8 w=2.66 l=0.15
Xpull_down X intf VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15
Xweak_input_n weak data VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xweak_input_p weak data VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xweak_up X weak VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.74 l=0.15
Xweak_down X weak VSS VSS sky130_fd_pr__nfet_01v8 w=0.47 l=0.15
Xxbar_n xbar X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xxbar_p xbar X VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xres_n res xbar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xres_p res xbar VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xoutr_n outr res VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xoutr_p outr res VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3
Xoutf_n outf res VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.15
Xoutf_p outf res VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
