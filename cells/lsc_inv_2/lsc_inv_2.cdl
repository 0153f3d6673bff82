* lsc_inv_2: inverter, 2 finger(s), supply VDDH
.SUBCKT lsc_inv_2 A Y VDDH VSS VPB VNB
XMN0 Y A VSS VNB sky130_fd_pr__nfet_01v8 W=0.48 L=0.15
XMP0 Y A VDDH VPB sky130_fd_pr__pfet_01v8 W=0.83 L=0.15
XMN1 Y A VSS VNB sky130_fd_pr__nfet_01v8 W=0.48 L=0.15
XMP1 Y A VDDH VPB sky130_fd_pr__pfet_01v8 W=0.83 L=0.15
.ENDS
