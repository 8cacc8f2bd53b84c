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
endmodule
