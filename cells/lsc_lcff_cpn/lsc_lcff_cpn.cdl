* lsc_lcff_cpn: clocked-pseudo-NMOS level-converting pulsed flip-flop. D and CKP swing to VDDL and
* drive only NMOS gates (lvt) or the VDDL inverter I1; Q swings to VDDH.
* Device widths fit the row template: NMOS fingers <= 0.48, PMOS fingers <= 0.83.
.SUBCKT lsc_lcff_cpn D CKP Q VDDH VDDL VSS VPB VNB
* I1: DB = !D on VDDL
XMN0 DB D VSS VNB sky130_fd_pr__nfet_01v8_lvt W=0.48 L=0.15
XMP0 DB D VDDL VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
* P1: weak always-on pull-up of X (pseudo-NMOS load)
XMP1 X VSS VDDH VPB sky130_fd_pr__pfet_01v8 W=0.42 L=1.4
* X discharge stack: N1 (D), N3 (CKP), N5 (QFB, conditional discharge) at the bottom
XMN1 X D S1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.48 L=0.15
XMN3 S1 CKP S3 VNB sky130_fd_pr__nfet_01v8_lvt W=0.48 L=0.15
XMN5 S3 QFB VSS VNB sky130_fd_pr__nfet_01v8 W=0.48 L=0.15
* P2: pulls Q up while X is low (two fingers)
XMP2 Q X VDDH VPB sky130_fd_pr__pfet_01v8 W=1.66 L=0.15
* second branch: N2 (DB), N4 (CKP) pull Q down (three parallel stacks)
XMN2A Q DB S2A VNB sky130_fd_pr__nfet_01v8_lvt W=0.48 L=0.15
XMN4A S2A CKP VSS VNB sky130_fd_pr__nfet_01v8_lvt W=0.48 L=0.15
XMN2B Q DB S2B VNB sky130_fd_pr__nfet_01v8_lvt W=0.48 L=0.15
XMN4B S2B CKP VSS VNB sky130_fd_pr__nfet_01v8_lvt W=0.48 L=0.15
XMN2C Q DB S2C VNB sky130_fd_pr__nfet_01v8_lvt W=0.48 L=0.15
XMN4C S2C CKP VSS VNB sky130_fd_pr__nfet_01v8_lvt W=0.48 L=0.15
* I4: QFB = !Q (feedback to N5 and keeper's forward inverter)
XMN6 QFB Q VSS VNB sky130_fd_pr__nfet_01v8 W=0.48 L=0.15
XMP6 QFB Q VDDH VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
* I3: weak keeper inverter QFB -> Q
XMN7 Q QFB VSS VNB sky130_fd_pr__nfet_01v8 W=0.48 L=0.4
XMP7 Q QFB VDDH VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.6
.ENDS
