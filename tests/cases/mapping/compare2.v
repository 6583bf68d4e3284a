// Two-bit comparator that also passes on the larger or the smaller operand
module compare2 (a, b, larger, gt, eq, pick);
  input [1:0] a;
  input [1:0] b;
  input larger;
  output gt;
  output eq;
  output [1:0] pick;

  assign gt = a > b;
  assign eq = a == b;
  assign pick = (larger == gt) ? a : b;
endmodule
