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
    (posedge CLK => (Q +: D)) = (0.3526:0.3526:0.5375, 0.4148:0.4148:0.6466);
    $hold(posedge CLK, negedge D, -0.0368:-0.0368:-0.0178);
    $hold(posedge CLK, posedge D, -0.0400:-0.0400:-0.0661);
    $width(negedge CLK, 0.2918:0.2918:0.4087);
    $width(posedge CLK, 0.2500:0.2500:0.2537);
    $setup(negedge D, posedge CLK, 0.1015:0.1015:0.1360);
    $setup(posedge D, posedge CLK, 0.0969:0.0969:0.1606);
  endspecify
endmodule
