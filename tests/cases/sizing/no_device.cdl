.subckt ms_psbuf_2 A X VDD VSS
.ends
