// a block netlist whose internal net differs from a port only in case (netgen would merge them)
module block (A, Y);
  input A;
  output Y;
  wire a;
  lsc_inv_1 u1 (.A(A), .Y(a));
  lsc_inv_1 u2 (.A(a), .Y(Y));
endmodule
