`timescale 1ns / 1ps
`celldefine
module lsc_tiehi (HI
`ifdef USE_POWER_PINS
  , VDDH, VSS, VPB, VNB
`endif
);
  output HI;
`ifdef USE_POWER_PINS
  inout VDDH, VSS, VPB, VNB;
`endif
  assign HI = 1'b1;
endmodule
`endcelldefine
