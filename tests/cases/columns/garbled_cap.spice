* a capacitor with no value
.subckt tiny A X VDD VSS
Cw0 A VSS 1e-15
Cw1 X VSS
.ends
