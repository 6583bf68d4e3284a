// Small design for the hand-written netlists
module pick (a, b, s, y, n);
  input a;
  input b;
  input s;
  output y;
  output n;

  assign y = s ? a : b;
  assign n = ~(a & b);
endmodule
