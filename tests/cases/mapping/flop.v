// Scan flip-flop with an active-low clear, for the hand-written netlists
module flop (clk, reset_b, d, scan_in, scan_enable, q);
  input clk;
  input reset_b;
  input d;
  input scan_in;
  input scan_enable;
  output reg q;

  always @(posedge clk or negedge reset_b)
    if (!reset_b)
      q <= 1'b0;
    else
      q <= scan_enable ? scan_in : d;
endmodule
