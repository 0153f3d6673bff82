* lsc_lcff_ppr: pulse-precharged level-converting flip-flop. CKPB (VDDL) precharges X through an NMOS
* from VDDH to VDDL - Vth; the keeper P1 (gate XB) completes X to VDDH. X evaluates during CKP.
* Layout-forced widths: an NMOS finger fits the row template's NMOS row (W <= 0.48) and the project's
* minimum nfet W is 0.42, so no number of fingers sums to 1.0 or 2.0 (2 fingers <= 0.96 < 1.0, 3 >= 1.26;
* 4 fingers <= 1.92 < 2.0, 5 >= 2.1): N2 / N3 are 2 x 0.48 = 0.96 (schematic 1.0) and N8 / N4 / N5 are
* 4 x 0.48 = 1.92 (schematic 2.0), the nearest drawable widths below.
* Keeper sizing (XMN8, XMP8, XMP1): the library's step check holds CKP high for whole 4 ns steps (cell.toml
* sequence). With N8 4 x 0.48 = 1.92 and P8 0.42 / 2.0 it failed extracted at ss: X precharged by N1 stops
* near VDDL - Vth (0.52 V after 4 ns, 0.55 V after 8 ns), XB stayed at 1.49 / 1.05 V (the XB inverter did
* not trip, P1 stayed off), and the write of 0 after the precharge gave Q = 0.197 V (limit 0.081 V), Q
* flipping back to 1.62 V once CKP fell. Method: the extracted netlist of that layout at ss, device W / L
* edited in the netlist, the check's own stimulus, X / XB / Q sampled at the end of each step:
*   P8 L 4.0: passes, after 4 ns of precharge X 0.56 V, XB 0.80 V (trips in the second precharge step);
*   N8 x 1.5: passes, X 0.51 V, XB 1.35 V after 4 ns (trips in the second step);
*   both: passes, X 1.49 V, XB 0.00 V after 4 ns (trips within the first step);
*   P8 L 6.0: in the write of 1 (CKP high, D = 1) X stays at 0.18 V, XB at 0.0 V: P1 fully on against the
*   N2 / N3 stack; P1 L 0.15 (with P8 L 4.0): X at 0.46 V in the write of 1. Both rejected.
* First choice: N8 6 x 0.48 = 2.88 (six fingers of the stack's width, layout_ppr draws them from this CDL),
* P8 0.42 / 4.0, P1 0.42 / 0.3. Extracted, its step check passed at tt (low max 0.000 V, high min 1.798 V
* of 1.8 V) and ss (0.000 V, 1.614 V of 1.62 V), X = 1.615 V and XB = 0.000 V after 4 ns of precharge at
* ss; but in the write of 1 with CKP held high X stayed at 0.112 V, XB at 0.178 V (P1 partly on against
* N2 / N3), and the pulsed bench (latchshift.lcff, extracted, 2 per extracted lsc_pgen) failed at ss: Q rose
* only to 1.140 V (limit 1.539 V; X's lowest 0.395 V): the keeper fought the ~1 ns evaluation. The same
* bench on the old sizing: Q high min 1.553 V, passes. Sweeps on the first choice's extracted netlist at ss (bench /
* step check): P8 L 2.0: bench Q 1.474 V, fails; P8 L 3.0: bench 1.318 V, fails; P1 L 0.6: bench 1.604 V
* (X lowest 0.193 V), passes, and the step check passes (X 0.543 V, XB 0.687 V after 4 ns of precharge,
* 1.571 V / 0.000 V after 8 ns; write of 0 Q = 0.000 V); P1 L 1.0: bench 1.617 V (step check not run).
* Chosen: N8 6 x 0.48 = 2.88, P8 0.42 / 4.0, P1 0.42 / 0.6 (a weaker P1 lets N2 / N3 win the write of
* 1; P8's long channel puts XB's trip point below the precharge level VDDL - Vth). Its extracted layout
* (15.36 um wide): step check tt low max 0.000 V, high min 1.798 V of 1.8 V; ss 0.000 V, 1.620 V of 1.62 V;
* the pulsed bench (tests/test_lcff.py, schematic and extracted, 2 per lsc_pgen) passes at tt and ss.
* With CKP held high (CKPB low) a falling D cannot restore X: extracted at ss (N8 2.88, P8 L 4.0, P1 L 0.3),
* Q written 1, D falling at 4 ns, Q is still 1.333 V 7.7 ns later (X -0.025 V); the Verilog model makes Q
* unknown there.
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
XMP1 X XB VDDH VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.6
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
