* two cells, one pulled in from a folder next to this file
.include parts/inverter.cdl

.subckt buffer A X VDD VSS
* first stage drives mid
Xfirst mid A VDD VSS inverter
Mn X mid VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 $ output pull-down
Mp X mid VDD VDD
+ sky130_fd_pr__pfet_01v8
+ w=1.26 l=0.15 m=2
.ends buffer
