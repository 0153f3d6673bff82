`timescale 1ns / 1ps
`celldefine
module lsc_fill_8 (
`ifdef USE_POWER_PINS
  VDDH, VSS, VPB, VNB
`endif
);
`ifdef USE_POWER_PINS
  inout VDDH, VSS, VPB, VNB;
`endif
endmodule
`endcelldefine
