// two by two ms_psmux2_1_s4, side by side and stacked, as the abutment array's schematic has them
module ms_psmux2_1_s4_2x2 (s0_A0, s0_A1, s0_S, s0_X, s1_A0, s1_A1, s1_S, s1_X, s2_A0, s2_A1, s2_S, s2_X, s3_A0, s3_A1, s3_S, s3_X);
  input [3:0] s0_A0;
  input [3:0] s0_A1;
  input s0_S;
  output [3:0] s0_X;
  input [3:0] s1_A0;
  input [3:0] s1_A1;
  input s1_S;
  output [3:0] s1_X;
  input [3:0] s2_A0;
  input [3:0] s2_A1;
  input s2_S;
  output [3:0] s2_X;
  input [3:0] s3_A0;
  input [3:0] s3_A1;
  input s3_S;
  output [3:0] s3_X;

  ms_psmux2_1_s4 slice_0 (.A0(s0_A0), .A1(s0_A1), .S(s0_S), .X(s0_X));
  ms_psmux2_1_s4 slice_1 (.A0(s1_A0), .A1(s1_A1), .S(s1_S), .X(s1_X));
  ms_psmux2_1_s4 slice_2 (.A0(s2_A0), .A1(s2_A1), .S(s2_S), .X(s2_X));
  ms_psmux2_1_s4 slice_3 (.A0(s3_A0), .A1(s3_A1), .S(s3_S), .X(s3_X));
endmodule
