* malformed: an nfet narrower than the standard-cell minimum
.SUBCKT lsc_bad A Y VDDH VDDL VSS VPB VNB
XMN0 Y A VSS VNB sky130_fd_pr__nfet_01v8 W=0.30 L=0.15
.ENDS
