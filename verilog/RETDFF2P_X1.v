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
    (posedge CLK => (Q +: D)) = (0.5004:0.5004:0.7824, 0.4834:0.4834:0.7604);
    (RESTORE => Q) = (0.5040:0.5040:0.7895, 0.3347:0.3347:0.5412);
    $hold(posedge CLK, negedge D, -0.0512:-0.0512:-0.0374);
    $hold(posedge CLK, posedge D, -0.0413:-0.0413:-0.0660);
    $width(negedge CLK, 0.2772:0.2772:0.3784);
    $width(posedge CLK, 0.2500:0.2500:0.4188);
    $setup(negedge D, posedge CLK, 0.1066:0.1066:0.1413);
    $setup(posedge D, posedge CLK, 0.0620:0.0620:0.1171);
  endspecify
endmodule
