* lsc_inv_4: inverter, 4 finger(s), supply VDDH
.SUBCKT lsc_inv_4 A Y VDDH VSS VPB VNB
XMN0 Y A VSS VNB sky130_fd_pr__nfet_01v8 W=0.48 L=0.15
XMP0 Y A VDDH VPB sky130_fd_pr__pfet_01v8 W=0.83 L=0.15
XMN1 Y A VSS VNB sky130_fd_pr__nfet_01v8 W=0.48 L=0.15
XMP1 Y A VDDH VPB sky130_fd_pr__pfet_01v8 W=0.83 L=0.15
XMN2 Y A VSS VNB sky130_fd_pr__nfet_01v8 W=0.48 L=0.15
XMP2 Y A VDDH VPB sky130_fd_pr__pfet_01v8 W=0.83 L=0.15
XMN3 Y A VSS VNB sky130_fd_pr__nfet_01v8 W=0.48 L=0.15
XMP3 Y A VDDH VPB sky130_fd_pr__pfet_01v8 W=0.83 L=0.15
.ENDS
