// Eight-bit ripple counter with a two-bit revision code.
module ripple8 (CLK, Q, REV, VDD, VSS);
  input CLK;
  output [7:0] Q;
  output [1:0] REV;  // 2'b01
  inout VDD;
  inout VSS;

  wire clock;
  wire [7:0] inverted;  // each bit's D and the next bit's clock

  // CLOCK
  BUF_X2 clock_buffer (.A(CLK), .X(clock));

  // REVISION
  TIE_X1 revision (.HI(REV[0]), .LO(REV[1]));

  // COUNTER
  DFF_X1 flop0 (.CLK(clock), .D(inverted[0]), .Q(Q[0]));
  INV_X1 invert0 (.A(Q[0]), .Y(inverted[0]));
  DFF_X1 flop1 (.CLK(inverted[0]), .D(inverted[1]), .Q(Q[1]));
  INV_X1 invert1 (.A(Q[1]), .Y(inverted[1]));
  DFF_X1 flop2 (.CLK(inverted[1]), .D(inverted[2]), .Q(Q[2]));
  INV_X1 invert2 (.A(Q[2]), .Y(inverted[2]));
  DFF_X1 flop3 (.CLK(inverted[2]), .D(inverted[3]), .Q(Q[3]));
  INV_X1 invert3 (.A(Q[3]), .Y(inverted[3]));
  DFF_X1 flop4 (.CLK(inverted[3]), .D(inverted[4]), .Q(Q[4]));
  INV_X1 invert4 (.A(Q[4]), .Y(inverted[4]));
  DFF_X1 flop5 (.CLK(inverted[4]), .D(inverted[5]), .Q(Q[5]));
  INV_X1 invert5 (.A(Q[5]), .Y(inverted[5]));
  DFF_X1 flop6 (.CLK(inverted[5]), .D(inverted[6]), .Q(Q[6]));
  INV_X1 invert6 (.A(Q[6]), .Y(inverted[6]));
  DFF_X1 flop7 (.CLK(inverted[6]), .D(inverted[7]), .Q(Q[7]));
  INV_X1 invert7 (.A(Q[7]), .Y(inverted[7]));
endmodule
