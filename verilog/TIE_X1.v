// Constant high and low outputs.
// Written by python3 -m ebb.characterise from cells/TIE_X1.v and the Liberty tables; do not edit.
`timescale 1ns / 1ps
module TIE_X1 (HI, LO);
  output HI;
  output LO;

  assign HI = 1'b1;
  assign LO = 1'b0;
endmodule
