// Hand-written netlist of pick that has lost its output n
module pick (a, b, s, y);
  input a;
  input b;
  input s;
  output y;
  wire yn;

  mux2i select (.A0(b), .A1(a), .S(s), .Y(yn));
  inv out (.A(yn), .Y(y));
endmodule
