`timescale 1ns / 1ps
`celldefine
module lsc_tielo (LO
`ifdef USE_POWER_PINS
  , VDDH, VSS, VPB, VNB
`endif
);
  output LO;
`ifdef USE_POWER_PINS
  inout VDDH, VSS, VPB, VNB;
`endif
  assign LO = 1'b0;
endmodule
`endcelldefine
