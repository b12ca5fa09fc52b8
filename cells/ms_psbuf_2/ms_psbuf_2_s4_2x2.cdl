.include ms_psbuf_2_s4.cdl

* two by two ms_psbuf_2_s4, side by side and stacked, for abutment
.subckt ms_psbuf_2_s4_2x2
+ s0_A[0] s0_A[1] s0_A[2] s0_A[3] s0_X[0] s0_X[1] s0_X[2] s0_X[3]
+ s1_A[0] s1_A[1] s1_A[2] s1_A[3] s1_X[0] s1_X[1] s1_X[2] s1_X[3]
+ s2_A[0] s2_A[1] s2_A[2] s2_A[3] s2_X[0] s2_X[1] s2_X[2] s2_X[3]
+ s3_A[0] s3_A[1] s3_A[2] s3_A[3] s3_X[0] s3_X[1] s3_X[2] s3_X[3]
+ VDD VSS
Xslice_0 s0_A[0] s0_A[1] s0_A[2] s0_A[3] s0_X[0] s0_X[1] s0_X[2] s0_X[3] VDD VSS ms_psbuf_2_s4
Xslice_1 s1_A[0] s1_A[1] s1_A[2] s1_A[3] s1_X[0] s1_X[1] s1_X[2] s1_X[3] VDD VSS ms_psbuf_2_s4
Xslice_2 s2_A[0] s2_A[1] s2_A[2] s2_A[3] s2_X[0] s2_X[1] s2_X[2] s2_X[3] VDD VSS ms_psbuf_2_s4
Xslice_3 s3_A[0] s3_A[1] s3_A[2] s3_A[3] s3_X[0] s3_X[1] s3_X[2] s3_X[3] VDD VSS ms_psbuf_2_s4
.ends
