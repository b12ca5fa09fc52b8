// ms_psmux2_1_s4: written by python -m matchslice verilog from cells/ms_psmux2_1/cell.toml and matchslice__tt_025C_1v80.lib
// each specify delay is the typical cell_rise and cell_fall at the second slew (0.06 ns) and second load (0.006 pF)
// of the timing group whose when is the path's condition
`timescale 1ns/1ps
`celldefine
module ms_psmux2_1_s4 (A0, A1, S, X);
  input [3:0] A0;
  input [3:0] A1;
  input S;
  output [3:0] X;

  assign X[0] = (S) ? (A1[0]) : (A0[0]);
  assign X[1] = (S) ? (A1[1]) : (A0[1]);
  assign X[2] = (S) ? (A1[2]) : (A0[2]);
  assign X[3] = (S) ? (A1[3]) : (A0[3]);

  specify
    if (!S && !A1[0]) (A0[0] => X[0]) = (0.2153, 0.2275);
    if (!S && A1[0]) (A0[0] => X[0]) = (0.2154, 0.2274);
    if (!S && !A1[1]) (A0[1] => X[1]) = (0.2153, 0.2275);
    if (!S && A1[1]) (A0[1] => X[1]) = (0.2154, 0.2274);
    if (!S && !A1[2]) (A0[2] => X[2]) = (0.2153, 0.2275);
    if (!S && A1[2]) (A0[2] => X[2]) = (0.2154, 0.2274);
    if (!S && !A1[3]) (A0[3] => X[3]) = (0.2153, 0.2275);
    if (!S && A1[3]) (A0[3] => X[3]) = (0.2154, 0.2274);
    if (S && !A0[0]) (A1[0] => X[0]) = (0.2266, 0.2164);
    if (S && A0[0]) (A1[0] => X[0]) = (0.2266, 0.2163);
    if (S && !A0[1]) (A1[1] => X[1]) = (0.2266, 0.2164);
    if (S && A0[1]) (A1[1] => X[1]) = (0.2266, 0.2163);
    if (S && !A0[2]) (A1[2] => X[2]) = (0.2266, 0.2164);
    if (S && A0[2]) (A1[2] => X[2]) = (0.2266, 0.2163);
    if (S && !A0[3]) (A1[3] => X[3]) = (0.2266, 0.2164);
    if (S && A0[3]) (A1[3] => X[3]) = (0.2266, 0.2163);
    (S *> X[0]) = (0.2795, 0.3522);
    (S *> X[1]) = (0.2795, 0.3522);
    (S *> X[2]) = (0.2795, 0.3522);
    (S *> X[3]) = (0.2795, 0.3522);
  endspecify
endmodule
`endcelldefine
