// Non-inverting buffer.
module BUF_X2 (A, X);
  input A;
  output X;

  assign X = A;
endmodule
