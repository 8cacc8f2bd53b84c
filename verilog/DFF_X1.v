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
    (posedge CLK => (Q +: D)) = (0.3490:0.3490:0.5323, 0.4018:0.4018:0.6264);
    $hold(posedge CLK, negedge D, -0.0434:-0.0434:-0.0281);
    $hold(posedge CLK, posedge D, -0.0425:-0.0425:-0.0699);
    $width(negedge CLK, 0.2892:0.2892:0.4039);
    $width(posedge CLK, 0.2500:0.2500:0.2512);
    $setup(negedge D, posedge CLK, 0.1081:0.1081:0.1477);
    $setup(posedge D, posedge CLK, 0.1008:0.1008:0.1672);
  endspecify
endmodule
