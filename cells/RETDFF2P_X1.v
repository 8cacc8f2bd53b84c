// Rising-edge D flip-flop whose state a balloon latch on VDDB keeps from SAVE to RESTORE.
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
