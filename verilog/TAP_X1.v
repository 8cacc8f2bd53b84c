// Well tap with no logic.
// Written by python3 -m ebb.characterise from cells/TAP_X1.v and the Liberty tables; do not edit.
`timescale 1ns / 1ps
module TAP_X1 ();
endmodule
