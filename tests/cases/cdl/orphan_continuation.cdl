+ w=0.42
.subckt one A Y VDD VSS
.ends
