// kd_dyp_inv_1: P-type DyCML inverter
// Pre-discharge (CLK = 0) holds Q = Q_N = 0; evaluation (CLK = 1) charges one output.
// A and A_N come from N-type outputs, which only fall during evaluation.

`timescale 1ns / 1ps
`celldefine
module kd_dyp_inv_1 (A, A_N, CLK, Q, Q_N);
  input A, A_N, CLK;
  output Q, Q_N;

  assign Q = CLK ? ~A : 1'b0;
  assign Q_N = CLK ? ~A_N : 1'b0;
endmodule
`endcelldefine
