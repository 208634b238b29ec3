// DFFR_X1 functional model
`timescale 1ns / 1ps
`celldefine
module DFFR_X1 (D, CLK, RN, Q, QN);
  input D;
  input CLK;
  input RN;
  output Q;
  output QN;
  reg state;

  always @(posedge CLK or negedge RN)
    if (!RN)
      state <= 1'b0;
    else
      state <= D;

  assign Q = state;
  assign QN = ~state;
endmodule
`endcelldefine
