// Rising-edge D flip-flop.
// Written by python3 -m ebb.characterise from cells/DFF_X1.v and the Liberty tables; do not edit.
`timescale 1ns / 1ps
module DFF_X1 (CLK, D, Q);
  input CLK;
  input D;
  output reg Q;

  always @(posedge CLK)
    Q <= D;

  specify
    (posedge CLK => (Q +: D)) = (0.3790:0.3790:0.5742, 0.3709:0.3709:0.5746);
    $hold(posedge CLK, negedge D, -0.0451:-0.0451:-0.0312);
    $hold(posedge CLK, posedge D, -0.0349:-0.0349:-0.0568);
    $width(negedge CLK, 0.3486:0.3486:0.5257);
    $width(posedge CLK, 0.2500:0.2500:0.2596);
    $setup(negedge D, posedge CLK, 0.1618:0.1618:0.2414);
    $setup(posedge D, posedge CLK, 0.0703:0.0703:0.1167);
  endspecify
endmodule
