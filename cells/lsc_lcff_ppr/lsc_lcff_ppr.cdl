* lsc_lcff_ppr: pulse-precharged level-converting flip-flop. CKPB (VDDL) precharges X through an NMOS
* from VDDH to VDDL - Vth; the keeper P1 (gate XB) completes X to VDDH. X evaluates during CKP.
* Layout-forced widths: an NMOS finger fits the row template's NMOS row (W <= 0.48) and the project's
* minimum nfet W is 0.42, so no number of fingers sums to 1.0 or 2.0 (2 fingers <= 0.96 < 1.0, 3 >= 1.26;
* 4 fingers <= 1.92 < 2.0, 5 >= 2.1): N2 / N3 are 2 x 0.48 = 0.96 (schematic 1.0) and N8 / N4 / N5 are
* 4 x 0.48 = 1.92 (schematic 2.0), the nearest drawable widths below.
.SUBCKT lsc_lcff_ppr D CKP CKPB Q VDDH VDDL VSS VPB VNB
* I1: DB = !D on VDDL
XMN0 DB D VSS VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XMP0 DB D VDDL VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
* N1: pulse precharge of X from VDDH (gate CKPB, VDDL swing)
XMN1 VDDH CKPB X VNB sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15
* keeper: XB = !X, skewed (wide lvt NMOS, long PMOS) so that it trips below the precharge level
* VDDL - Vth of X (X reads a VDDL-derived level, hence lvt); P1 then restores X to VDDH
XMN8 XB X VSS VNB sky130_fd_pr__nfet_01v8_lvt W=2.88 L=0.15
XMP8 XB X VDDH VPB sky130_fd_pr__pfet_01v8 W=0.42 L=4.0
XMP1 X XB VDDH VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.3
* evaluation stack: N2 (D), N3 (CKP)
XMN2 X D S1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.96 L=0.15
XMN3 S1 CKP VSS VNB sky130_fd_pr__nfet_01v8_lvt W=0.96 L=0.15
* output stage as in the CPN-LCFF
XMP2 Q X VDDH VPB sky130_fd_pr__pfet_01v8 W=2.0 L=0.15
XMN4 Q DB S2 VNB sky130_fd_pr__nfet_01v8_lvt W=1.92 L=0.15
XMN5 S2 CKP VSS VNB sky130_fd_pr__nfet_01v8_lvt W=1.92 L=0.15
XMN6 QB Q VSS VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP6 QB Q VDDH VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XMN7 Q QB VSS VNB sky130_fd_pr__nfet_01v8 W=0.42 L=1.0
XMP7 Q QB VDDH VPB sky130_fd_pr__pfet_01v8 W=0.42 L=1.0
.ENDS
