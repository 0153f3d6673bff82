// bad input for latchshift.block: an instance leaves its input unconnected
module block (a, y);
  input a;
  output y;
  lsc_inv_1 u1 (.Y(y));
endmodule
