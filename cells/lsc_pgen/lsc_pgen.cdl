* lsc_pgen: shared pulse generator, all on VDDL. CKP is high for about three inverter delays after each
* rising edge of CLK (CKP = CLK & !CLK delayed), CKPB = !CKP. Outputs drive only NMOS gates.
* Device widths fit the row template: NMOS fingers <= 0.48, PMOS fingers <= 0.83.
.SUBCKT lsc_pgen CLK CKP CKPB VDDH VDDL VSS VPB VNB
* delay chain: three inverters; their channel length sets the pulse width
XMN0 C1 CLK VSS VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.2
XMP0 C1 CLK VDDL VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.2
XMN1 C2 C1 VSS VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.2
XMP1 C2 C1 VDDL VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.2
XMN2 C3 C2 VSS VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.2
XMP2 C3 C2 VDDL VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.2
* NAND2 (CLK, C3) -> CKPB: two parallel NMOS stacks, two parallel PMOS
XMN3A CKPB CLK NA VNB sky130_fd_pr__nfet_01v8_lvt W=0.48 L=0.15
XMN4A NA C3 VSS VNB sky130_fd_pr__nfet_01v8_lvt W=0.48 L=0.15
XMN3B CKPB CLK NB VNB sky130_fd_pr__nfet_01v8_lvt W=0.48 L=0.15
XMN4B NB C3 VSS VNB sky130_fd_pr__nfet_01v8_lvt W=0.48 L=0.15
XMP3 CKPB CLK VDDL VPB sky130_fd_pr__pfet_01v8 W=0.83 L=0.15
XMP4 CKPB C3 VDDL VPB sky130_fd_pr__pfet_01v8 W=0.83 L=0.15
* output driver -> CKP: five fingers
XMN5 CKP CKPB VSS VNB sky130_fd_pr__nfet_01v8_lvt W=2.1 L=0.15
XMP5 CKP CKPB VDDL VPB sky130_fd_pr__pfet_01v8 W=4.15 L=0.15
.ENDS
