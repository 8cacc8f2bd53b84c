// Filler with no logic.
// Written by python3 -m ebb.characterise from cells/FILL_X1.v and the Liberty tables; do not edit.
`timescale 1ns / 1ps
module FILL_X1 ();
endmodule
