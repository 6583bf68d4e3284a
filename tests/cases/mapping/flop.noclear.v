// Hand-written netlist of flop with the clear tied off
module flop (clk, reset_b, d, scan_in, scan_enable, q);
  input clk;
  input reset_b;
  input d;
  input scan_in;
  input scan_enable;
  output q;

  sdfrtp bit (.CLK(clk), .D(d), .RESET_B(1'b1), .SCD(scan_in), .SCE(scan_enable), .Q(q));
endmodule
