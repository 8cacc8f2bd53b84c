// Well tap with no logic.
module TAP_X1 ();
endmodule
