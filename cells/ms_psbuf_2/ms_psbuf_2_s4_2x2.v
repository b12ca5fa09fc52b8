// two by two ms_psbuf_2_s4, side by side and stacked, as the abutment array's schematic has them
module ms_psbuf_2_s4_2x2 (s0_A, s0_X, s1_A, s1_X, s2_A, s2_X, s3_A, s3_X);
  input [3:0] s0_A;
  output [3:0] s0_X;
  input [3:0] s1_A;
  output [3:0] s1_X;
  input [3:0] s2_A;
  output [3:0] s2_X;
  input [3:0] s3_A;
  output [3:0] s3_X;

  ms_psbuf_2_s4 slice_0 (.A(s0_A), .X(s0_X));
  ms_psbuf_2_s4 slice_1 (.A(s1_A), .X(s1_X));
  ms_psbuf_2_s4 slice_2 (.A(s2_A), .X(s2_X));
  ms_psbuf_2_s4 slice_3 (.A(s3_A), .X(s3_X));
endmodule
