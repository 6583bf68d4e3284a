// Hand-written netlist of pick on the cells of complete.lib
module pick (a, b, s, y, n);
  input a;
  input b;
  input s;
  output y;
  output n;
  wire yn;

  mux2i select (.A0(b), .A1(a), .S(s), .Y(yn));
  inv out (.A(yn), .Y(y));
  nand2 both (.A(a), .B(b), .Y(n));
endmodule
