* malformed: the subcircuit is never closed
.SUBCKT lsc_bad A Y VDDH VDDL VSS VPB VNB
XMN0 Y A VSS VNB sky130_fd_pr__nfet_01v8 W=0.55 L=0.15
