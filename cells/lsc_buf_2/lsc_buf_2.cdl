* lsc_buf_2: buffer, one-finger first stage, 2-finger output stage, supply VDDH
.SUBCKT lsc_buf_2 A Y VDDH VSS VPB VNB
XMN0 X A VSS VNB sky130_fd_pr__nfet_01v8 W=0.48 L=0.15
XMP0 X A VDDH VPB sky130_fd_pr__pfet_01v8 W=0.83 L=0.15
XMN1 Y X VSS VNB sky130_fd_pr__nfet_01v8 W=0.48 L=0.15
XMP1 Y X VDDH VPB sky130_fd_pr__pfet_01v8 W=0.83 L=0.15
XMN2 Y X VSS VNB sky130_fd_pr__nfet_01v8 W=0.48 L=0.15
XMP2 Y X VDDH VPB sky130_fd_pr__pfet_01v8 W=0.83 L=0.15
.ENDS
