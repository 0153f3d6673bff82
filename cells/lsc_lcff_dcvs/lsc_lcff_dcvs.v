`timescale 1ns / 1ps
`celldefine
// lsc_lcff_dcvs: master-slave level-converting flip-flop, rising-edge triggered. D and CLK are VDDL
// signals, Q is a VDDH signal. A timing-check violation makes Q unknown.
module lsc_lcff_dcvs (Q, D, CLK
`ifdef USE_POWER_PINS
  , VDDH, VDDL, VSS, VPB, VNB
`endif
);
  output Q;
  input D, CLK;
`ifdef USE_POWER_PINS
  inout VDDH, VDDL, VSS, VPB, VNB;
`endif
  reg q;
  reg notifier;
  always @(posedge CLK) q <= D;
  always @(notifier) q <= 1'bx;
  buf (Q, q);
  specify
    (posedge CLK => (Q +: D)) = (0.0, 0.0);
    $setuphold(posedge CLK, posedge D, 0.0, 0.0, notifier);
    $setuphold(posedge CLK, negedge D, 0.0, 0.0, notifier);
    $width(posedge CLK, 0.0, 0, notifier);
    $width(negedge CLK, 0.0, 0, notifier);
  endspecify
endmodule
`endcelldefine
