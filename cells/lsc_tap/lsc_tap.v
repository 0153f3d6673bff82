`timescale 1ns / 1ps
`celldefine
module lsc_tap (
`ifdef USE_POWER_PINS
  VDDH, VSS
`endif
);
`ifdef USE_POWER_PINS
  inout VDDH, VSS;
`endif
endmodule
`endcelldefine
