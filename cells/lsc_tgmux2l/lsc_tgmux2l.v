`timescale 1ns / 1ps
`celldefine
module lsc_tgmux2l (Z, D0, D1, SEL, SELN
`ifdef USE_POWER_PINS
  , VDDH, VDDL, VSS, VPB, VNB
`endif
);
  output Z;
  input D0, D1, SEL, SELN;
`ifdef USE_POWER_PINS
  inout VDDH, VDDL, VSS, VPB, VNB;
`endif
  // legal only with SELN = !SEL; equal selects turn both (or neither) pass gates on: unknown
  assign Z = (SEL === 1'b1 && SELN === 1'b0) ? D1 : (SEL === 1'b0 && SELN === 1'b1) ? D0 : 1'bx;
  specify
    (D0 => Z) = (0.0, 0.0);
    (D1 => Z) = (0.0, 0.0);
    (SEL => Z) = (0.0, 0.0);
    (SELN => Z) = (0.0, 0.0);
  endspecify
endmodule
`endcelldefine
