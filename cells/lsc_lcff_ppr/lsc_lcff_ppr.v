`timescale 1ns / 1ps
`celldefine
// lsc_lcff_ppr: pulsed level-converting flip-flop. With the clock pulse from lsc_pgen (CKP, CKPB = !CKP)
// it is a pulsed latch: Q takes D while CKP is high and holds while CKP is low. X is precharged only
// while CKPB is high, so while CKP is high D may rise (Q rises) but not fall: a falling D then leaves Q
// unknown (the cell keeps Q high). D and the pulse are VDDL signals, Q is a VDDH signal. A timing-check
// violation makes Q unknown.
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
  reg ckp_was;
  always @(CKP or D) begin
    if (CKP === 1'b1 && ckp_was !== 1'b1) q <= D;                        // the pulse opens: Q = D
    else if (CKP === 1'b1) q <= (D === 1'b1) ? 1'b1 : (q === 1'b0 ? 1'b0 : 1'bx);  // D moved in the pulse
    else if (CKP !== 1'b0 && q !== D) q <= 1'bx;
    ckp_was = CKP;
  end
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
