// Inverter.
// Written by python3 -m ebb.characterise from cells/INV_X1.v and the Liberty tables; do not edit.
`timescale 1ns / 1ps
module INV_X1 (A, Y);
  input A;
  output Y;

  assign Y = ~A;

  specify
    (A => Y) = (0.1298:0.1298:0.1540, 0.0797:0.0797:0.1168);
  endspecify
endmodule
