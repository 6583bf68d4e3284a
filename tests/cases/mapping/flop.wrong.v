// Hand-written netlist of flop with the data and scan inputs swapped
module flop (clk, reset_b, d, scan_in, scan_enable, q);
  input clk;
  input reset_b;
  input d;
  input scan_in;
  input scan_enable;
  output q;

  sdfrtp bit (.CLK(clk), .D(scan_in), .RESET_B(reset_b), .SCD(d), .SCE(scan_enable), .Q(q));
endmodule
