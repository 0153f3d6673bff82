`timescale 1ns / 1ps
`celldefine
module lsc_cbmux4l (Z, D0, D1, D2, D3, S0, S0N, S1, S1N
`ifdef USE_POWER_PINS
  , VDDH, VDDL, VSS, VPB, VNB
`endif
);
  output Z;
  input D0, D1, D2, D3, S0, S0N, S1, S1N;
`ifdef USE_POWER_PINS
  inout VDDH, VDDL, VSS, VPB, VNB;
`endif
  // legal only with S0N = !S0 and S1N = !S1; equal selects turn both (or neither) gates of a level on: unknown
  wire m0 = (S0 === 1'b1 && S0N === 1'b0) ? D1 : (S0 === 1'b0 && S0N === 1'b1) ? D0 : 1'bx;
  wire m1 = (S0 === 1'b1 && S0N === 1'b0) ? D3 : (S0 === 1'b0 && S0N === 1'b1) ? D2 : 1'bx;
  assign Z = (S1 === 1'b1 && S1N === 1'b0) ? m1 : (S1 === 1'b0 && S1N === 1'b1) ? m0 : 1'bx;
  specify
    (D0 => Z) = (0.0, 0.0);
    (D1 => Z) = (0.0, 0.0);
    (D2 => Z) = (0.0, 0.0);
    (D3 => Z) = (0.0, 0.0);
    (S0 => Z) = (0.0, 0.0);
    (S0N => Z) = (0.0, 0.0);
    (S1 => Z) = (0.0, 0.0);
    (S1N => Z) = (0.0, 0.0);
  endspecify
endmodule
`endcelldefine
