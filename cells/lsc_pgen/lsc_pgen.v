`timescale 1ns / 1ps
`celldefine
// lsc_pgen: shared pulse generator on VDDL. CKP goes high at each rising edge of CLK and low again
// after the delay of its three-inverter chain (PULSE, ns: the extracted layout at tt, reports/lcff.md);
// CKPB = !CKP.
module lsc_pgen (CKP, CKPB, CLK
`ifdef USE_POWER_PINS
  , VDDH, VDDL, VSS, VPB, VNB
`endif
);
  output CKP, CKPB;
  input CLK;
`ifdef USE_POWER_PINS
  inout VDDH, VDDL, VSS, VPB, VNB;
`endif
  parameter PULSE = 0.64;
  wire clk_late;
  assign #(PULSE) clk_late = CLK;
  and (CKP, CLK, clk_n);
  not (clk_n, clk_late);
  not (CKPB, CKP);
  specify
    (posedge CLK => (CKP +: CLK)) = (0.0, 0.0);
    (posedge CLK => (CKPB -: CLK)) = (0.0, 0.0);
    $width(posedge CLK, 0.0);
  endspecify
endmodule
`endcelldefine
