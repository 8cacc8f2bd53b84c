// Rising-edge D flip-flop whose state a balloon latch on VDDB keeps from SAVE to RESTORE.
// Written by python3 -m ebb.characterise from cells/RETDFF2P_X1.v and the Liberty tables; do not edit.
`timescale 1ns / 1ps
module RETDFF2P_X1 (CLK, D, Q, SAVE, RESTORE);
  input CLK;
  input D;
  output reg Q;
  input SAVE;
  input RESTORE;

  reg balloon;

  always @(posedge CLK)
    Q <= D;

  always @*
    if (SAVE)
      balloon = Q;

  always @*
    if (RESTORE)
      Q = balloon;

  specify
    (posedge CLK => (Q +: D)) = (0.4636:0.4636:0.7092, 0.4207:0.4207:0.6543);
    (RESTORE => Q) = (0.5377:0.5377:0.8425, 0.2789:0.2789:0.4456);
    $hold(posedge CLK, negedge D, -0.0464:-0.0464:-0.0312);
    $hold(posedge CLK, posedge D, -0.0337:-0.0337:-0.0559);
    $width(negedge CLK, 0.3361:0.3361:0.5023);
    $width(posedge CLK, 0.2500:0.2500:0.3580);
    $setup(negedge D, posedge CLK, 0.1520:0.1520:0.2243);
    $setup(posedge D, posedge CLK, 0.0529:0.0529:0.0988);
  endspecify
endmodule
