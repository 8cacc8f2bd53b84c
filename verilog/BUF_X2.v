// Non-inverting buffer.
// Written by python3 -m ebb.characterise from cells/BUF_X2.v and the Liberty tables; do not edit.
`timescale 1ns / 1ps
module BUF_X2 (A, X);
  input A;
  output X;

  assign X = A;

  specify
    (A => X) = (0.1400:0.1400:0.2002, 0.1595:0.1595:0.2100);
  endspecify
endmodule
