`timescale 1ns / 1ps
`celldefine
module lsc_tapl (
`ifdef USE_POWER_PINS
  VDDH, VDDL, VSS
`endif
);
`ifdef USE_POWER_PINS
  inout VDDH, VDDL, VSS;
`endif
endmodule
`endcelldefine
