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
    (posedge CLK => (Q +: D)) = (0.4636:0.4636:0.7076, 0.4206:0.4206:0.6540);
    (RESTORE => Q) = (0.5378:0.5378:0.8425, 0.2790:0.2790:0.4460);
    $hold(posedge CLK, negedge D, -0.0461:-0.0461:-0.0300);
    $hold(posedge CLK, posedge D, -0.0331:-0.0331:-0.0554);
    $width(negedge CLK, 0.3398:0.3398:0.5074);
    $width(posedge CLK, 0.2500:0.2500:0.3572);
    $width(posedge RESTORE, 0.3157:0.3157:0.5356);
    $width(posedge SAVE, 0.3557:0.3557:0.6445);
    $recovery(negedge RESTORE, posedge CLK, -0.1688:-0.1688:-0.2576);
    $removal(posedge RESTORE, negedge CLK, 0.2221:0.2221:0.3681);
    $setup(negedge D, posedge CLK, 0.1508:0.1508:0.2226);
    $setup(posedge D, posedge CLK, 0.0527:0.0527:0.1002);
  endspecify
endmodule
