// XOR2_X1 functional model
`timescale 1ns / 1ps
`celldefine
module XOR2_X1 (A, B, Y);
  input A;
  input B;
  output Y;

  xor (Y, A, B);
endmodule
`endcelldefine
