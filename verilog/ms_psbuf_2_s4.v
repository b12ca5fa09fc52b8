// ms_psbuf_2_s4: written by python -m matchslice verilog from cells/ms_psbuf_2/cell.toml and matchslice__tt_025C_1v80.lib
// each specify delay is the typical cell_rise and cell_fall at the second slew (0.06 ns) and second load (0.006 pF)
`timescale 1ns/1ps
`celldefine
module ms_psbuf_2_s4 (A, X);
  input [3:0] A;
  output [3:0] X;

  assign X[0] = A[0];
  assign X[1] = A[1];
  assign X[2] = A[2];
  assign X[3] = A[3];

  specify
    (A[0] => X[0]) = (0.1692, 0.1887);
    (A[1] => X[1]) = (0.1692, 0.1887);
    (A[2] => X[2]) = (0.1692, 0.1887);
    (A[3] => X[3]) = (0.1692, 0.1887);
  endspecify
endmodule
`endcelldefine
