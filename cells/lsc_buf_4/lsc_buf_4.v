`timescale 1ns / 1ps
`celldefine
module lsc_buf_4 (Y, A
`ifdef USE_POWER_PINS
  , VDDH, VSS, VPB, VNB
`endif
);
  output Y;
  input A;
`ifdef USE_POWER_PINS
  inout VDDH, VSS, VPB, VNB;
`endif
  buf (Y, A);
  specify
    (A => Y) = (0.0, 0.0);
  endspecify
endmodule
`endcelldefine
