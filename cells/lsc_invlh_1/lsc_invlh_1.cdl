* lsc_invlh_1: inverter, 1 finger, supply VDDL, input from VDDH (regular NMOS: its gate sees VDDH levels)
.SUBCKT lsc_invlh_1 A Y VDDH VDDL VSS VPB VNB
XMN0 Y A VSS VNB sky130_fd_pr__nfet_01v8 W=0.48 L=0.15
XMP0 Y A VDDL VPB sky130_fd_pr__pfet_01v8 W=0.83 L=0.15
.ENDS
