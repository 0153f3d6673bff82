`timescale 1ns / 1ps
`celldefine
module lsc_nor2_1 (Y, A, B
`ifdef USE_POWER_PINS
  , VDDH, VSS, VPB, VNB
`endif
);
  output Y;
  input A, B;
`ifdef USE_POWER_PINS
  inout VDDH, VSS, VPB, VNB;
`endif
  nor (Y, A, B);
  specify
    (A => Y) = (0.0, 0.0);
    (B => Y) = (0.0, 0.0);
  endspecify
endmodule
`endcelldefine
