module retention_design (clk, d, save, restore, q);
  input clk;
  input d;
  input save;
  input restore;
  output q;

  RETDFF2P_X1 register (.CLK(clk), .D(d), .Q(q), .SAVE(save), .RESTORE(restore));
endmodule
