`timescale 1ns / 1ps
`celldefine
// lsc_lcff_ppr: pulsed level-converting flip-flop. With the clock pulse from lsc_pgen it is a pulsed
// latch: Q follows D while CKP is high and holds while CKP is low. D and the pulse are VDDL signals,
// Q is a VDDH signal. A timing-check violation makes Q unknown.
module lsc_lcff_ppr (Q, D, CKP, CKPB
`ifdef USE_POWER_PINS
  , VDDH, VDDL, VSS, VPB, VNB
`endif
);
  output Q;
  input D, CKP, CKPB;
`ifdef USE_POWER_PINS
  inout VDDH, VDDL, VSS, VPB, VNB;
`endif
  reg q;
  reg notifier;
  always @(CKP or D)
    if (CKP === 1'b1) q <= D;
    else if (CKP !== 1'b0 && q !== D) q <= 1'bx;
  always @(notifier) q <= 1'bx;
  buf (Q, q);
  specify
    (posedge CKP => (Q +: D)) = (0.0, 0.0);
    (D => Q) = (0.0, 0.0);
    $setuphold(negedge CKP, posedge D, 0.0, 0.0, notifier);
    $setuphold(negedge CKP, negedge D, 0.0, 0.0, notifier);
    $setuphold(posedge CKPB, posedge D, 0.0, 0.0, notifier);
    $setuphold(posedge CKPB, negedge D, 0.0, 0.0, notifier);
    $width(posedge CKP, 0.0, 0, notifier);
  endspecify
endmodule
`endcelldefine
