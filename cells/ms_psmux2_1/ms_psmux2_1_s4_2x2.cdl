.include ms_psmux2_1_s4.cdl

* two by two ms_psmux2_1_s4, side by side and stacked, each slice with its own S
.subckt ms_psmux2_1_s4_2x2
+ s0_A0[0] s0_A0[1] s0_A0[2] s0_A0[3] s0_A1[0] s0_A1[1] s0_A1[2] s0_A1[3] s0_S s0_X[0] s0_X[1] s0_X[2] s0_X[3]
+ s1_A0[0] s1_A0[1] s1_A0[2] s1_A0[3] s1_A1[0] s1_A1[1] s1_A1[2] s1_A1[3] s1_S s1_X[0] s1_X[1] s1_X[2] s1_X[3]
+ s2_A0[0] s2_A0[1] s2_A0[2] s2_A0[3] s2_A1[0] s2_A1[1] s2_A1[2] s2_A1[3] s2_S s2_X[0] s2_X[1] s2_X[2] s2_X[3]
+ s3_A0[0] s3_A0[1] s3_A0[2] s3_A0[3] s3_A1[0] s3_A1[1] s3_A1[2] s3_A1[3] s3_S s3_X[0] s3_X[1] s3_X[2] s3_X[3]
+ VDD VSS
Xslice_0 s0_A0[0] s0_A0[1] s0_A0[2] s0_A0[3] s0_A1[0] s0_A1[1] s0_A1[2] s0_A1[3] s0_S s0_X[0] s0_X[1] s0_X[2] s0_X[3] VDD VSS ms_psmux2_1_s4
Xslice_1 s1_A0[0] s1_A0[1] s1_A0[2] s1_A0[3] s1_A1[0] s1_A1[1] s1_A1[2] s1_A1[3] s1_S s1_X[0] s1_X[1] s1_X[2] s1_X[3] VDD VSS ms_psmux2_1_s4
Xslice_2 s2_A0[0] s2_A0[1] s2_A0[2] s2_A0[3] s2_A1[0] s2_A1[1] s2_A1[2] s2_A1[3] s2_S s2_X[0] s2_X[1] s2_X[2] s2_X[3] VDD VSS ms_psmux2_1_s4
Xslice_3 s3_A0[0] s3_A0[1] s3_A0[2] s3_A0[3] s3_A1[0] s3_A1[1] s3_A1[2] s3_A1[3] s3_S s3_X[0] s3_X[1] s3_X[2] s3_X[3] VDD VSS ms_psmux2_1_s4
.ends
