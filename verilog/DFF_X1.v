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
    (posedge CLK => (Q +: D)) = (0.3482:0.3482:0.5311, 0.4013:0.4013:0.6255);
    $hold(posedge CLK, negedge D, -0.0419:-0.0419:-0.0244);
    $hold(posedge CLK, posedge D, -0.0413:-0.0413:-0.0674);
    $width(negedge CLK, 0.2892:0.2892:0.4039);
    $width(posedge CLK, 0.2500:0.2500:0.2512);
    $setup(negedge D, posedge CLK, 0.1066:0.1066:0.1440);
    $setup(posedge D, posedge CLK, 0.1006:0.1006:0.1658);
  endspecify
endmodule
