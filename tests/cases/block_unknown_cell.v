// bad input for latchshift.block: an instance of a cell that is not in the library
module block (a, y);
  input a;
  output y;
  lsc_nosuch_1 u1 (.A(a), .B(a), .Y(y));
endmodule
