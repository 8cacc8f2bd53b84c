// Rising-edge D flip-flop.
module DFF_X1 (CLK, D, Q);
  input CLK;
  input D;
  output reg Q;

  always @(posedge CLK)
    Q <= D;
endmodule
