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
    $hold(posedge CLK, negedge D, -0.0450:-0.0450:-0.0324);
    $hold(posedge CLK, posedge D, -0.0349:-0.0349:-0.0571);
    $width(negedge CLK, 0.3465:0.3465:0.5220);
    $width(posedge CLK, 0.2500:0.2500:0.2599);
    $setup(negedge D, posedge CLK, 0.1625:0.1625:0.2412);
    $setup(posedge D, posedge CLK, 0.0702:0.0702:0.1173);
  endspecify
endmodule
