`timescale 1ns / 1ps
`celldefine
module lsc_cfglatch (Q, QN, WL, BL, BLB
`ifdef USE_POWER_PINS
  , VDDH, VSS, VPB, VNB
`endif
);
  output Q, QN;
  input WL, BL, BLB;
`ifdef USE_POWER_PINS
  inout VDDH, VSS, VPB, VNB;
`endif
  reg q;
  // a write needs complementary bit lines; equal bit lines under WL leave the state unknown
  always @(*)
    if (WL) q = (BL !== BLB) ? BL : 1'bx;
  assign Q = q;
  assign QN = ~q;
  specify
    (WL => Q) = (0.0, 0.0);
    (WL => QN) = (0.0, 0.0);
    (BL => Q) = (0.0, 0.0);
    (BLB => QN) = (0.0, 0.0);
    $width(posedge WL, 0.0);
    $setup(BL, negedge WL, 0.0);
    $hold(negedge WL, BL, 0.0);
  endspecify
endmodule
`endcelldefine
