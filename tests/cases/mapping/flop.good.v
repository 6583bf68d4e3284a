// Hand-written netlist of flop on the scan flip-flop of stored.lib
module flop (clk, reset_b, d, scan_in, scan_enable, q);
  input clk;
  input reset_b;
  input d;
  input scan_in;
  input scan_enable;
  output q;

  sdfrtp bit (.CLK(clk), .D(d), .RESET_B(reset_b), .SCD(scan_in), .SCE(scan_enable), .Q(q));
endmodule
