// le: Verilog model of the latchshift logic element macro (latchshift.le), no cells. Rendered by
// `python -m latchshift.le_views verilog`; do not edit. Configuration bit k is written while WLk is high
// (cfg[k] = BL; BL and BLB must be complementary, else the bit is unknown).
// LUT: y = cfg[{I3, I2, I1, I0}] (INIT bit k = cfg[k]); q takes y at each rising CLK edge (a timing-check
// violation makes q unknown); O = cfg[16] ? q : y (registered, VDDH swing; combinational, VDDL swing).
`timescale 1ns / 1ps
`celldefine
module le (I0, I1, I2, I3, CLK, WL0, WL1, WL2, WL3, WL4, WL5, WL6, WL7, WL8, WL9, WL10, WL11, WL12, WL13, WL14, WL15, WL16, BL, BLB, O
`ifdef USE_POWER_PINS
  , VDDH, VDDL, VSS
`endif
);
  input I0, I1, I2, I3, CLK, BL, BLB;
  input WL0, WL1, WL2, WL3, WL4, WL5, WL6, WL7, WL8, WL9, WL10, WL11, WL12, WL13, WL14, WL15, WL16;
  output O;
`ifdef USE_POWER_PINS
  inout VDDH, VDDL, VSS;
`endif
  reg [16:0] cfg;
  reg q;
  reg notifier;
  always @(WL0 or BL or BLB) if (WL0) cfg[0] <= (BL !== BLB) ? BL : 1'bx;
  always @(WL1 or BL or BLB) if (WL1) cfg[1] <= (BL !== BLB) ? BL : 1'bx;
  always @(WL2 or BL or BLB) if (WL2) cfg[2] <= (BL !== BLB) ? BL : 1'bx;
  always @(WL3 or BL or BLB) if (WL3) cfg[3] <= (BL !== BLB) ? BL : 1'bx;
  always @(WL4 or BL or BLB) if (WL4) cfg[4] <= (BL !== BLB) ? BL : 1'bx;
  always @(WL5 or BL or BLB) if (WL5) cfg[5] <= (BL !== BLB) ? BL : 1'bx;
  always @(WL6 or BL or BLB) if (WL6) cfg[6] <= (BL !== BLB) ? BL : 1'bx;
  always @(WL7 or BL or BLB) if (WL7) cfg[7] <= (BL !== BLB) ? BL : 1'bx;
  always @(WL8 or BL or BLB) if (WL8) cfg[8] <= (BL !== BLB) ? BL : 1'bx;
  always @(WL9 or BL or BLB) if (WL9) cfg[9] <= (BL !== BLB) ? BL : 1'bx;
  always @(WL10 or BL or BLB) if (WL10) cfg[10] <= (BL !== BLB) ? BL : 1'bx;
  always @(WL11 or BL or BLB) if (WL11) cfg[11] <= (BL !== BLB) ? BL : 1'bx;
  always @(WL12 or BL or BLB) if (WL12) cfg[12] <= (BL !== BLB) ? BL : 1'bx;
  always @(WL13 or BL or BLB) if (WL13) cfg[13] <= (BL !== BLB) ? BL : 1'bx;
  always @(WL14 or BL or BLB) if (WL14) cfg[14] <= (BL !== BLB) ? BL : 1'bx;
  always @(WL15 or BL or BLB) if (WL15) cfg[15] <= (BL !== BLB) ? BL : 1'bx;
  always @(WL16 or BL or BLB) if (WL16) cfg[16] <= (BL !== BLB) ? BL : 1'bx;
  wire y = cfg[{I3, I2, I1, I0}];
  always @(posedge CLK) q <= y;
  always @(notifier) q <= 1'bx;
  assign O = cfg[16] ? q : y;
  specify
    (I0 => O) = (0.0, 0.0);
    (I1 => O) = (0.0, 0.0);
    (I2 => O) = (0.0, 0.0);
    (I3 => O) = (0.0, 0.0);
    (posedge CLK => (O +: y)) = (0.0, 0.0);
    $setuphold(posedge CLK, I0, 0.0, 0.0, notifier);
    $setuphold(posedge CLK, I1, 0.0, 0.0, notifier);
    $setuphold(posedge CLK, I2, 0.0, 0.0, notifier);
    $setuphold(posedge CLK, I3, 0.0, 0.0, notifier);
  endspecify
endmodule
`endcelldefine
