// Filler with no logic.
module FILL_X1 ();
endmodule
