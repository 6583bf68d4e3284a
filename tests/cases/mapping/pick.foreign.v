// Hand-written netlist of pick with and2, a cell that complete.lib does not hold
module pick (a, b, s, y, n);
  input a;
  input b;
  input s;
  output y;
  output n;
  wire yn;
  wire both;

  mux2i select (.A0(b), .A1(a), .S(s), .Y(yn));
  inv out (.A(yn), .Y(y));
  and2 both_high (.A(a), .B(b), .Y(both));
  inv both_low (.A(both), .Y(n));
endmodule
