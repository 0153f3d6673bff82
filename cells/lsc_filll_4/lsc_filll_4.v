`timescale 1ns / 1ps
`celldefine
module lsc_filll_4 (
`ifdef USE_POWER_PINS
  VDDH, VDDL, VSS, VPB, VNB
`endif
);
`ifdef USE_POWER_PINS
  inout VDDH, VDDL, VSS, VPB, VNB;
`endif
endmodule
`endcelldefine
