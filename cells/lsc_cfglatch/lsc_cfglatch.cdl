* lsc_cfglatch: configuration latch on VDDH, written from VDDL word and bit lines
.SUBCKT lsc_cfglatch WL BL BLB Q QN VDDH VSS VPB VNB
XNA Q WL BL VNB sky130_fd_pr__nfet_01v8_lvt W=0.48 L=0.15
XN2 Q QN VSS VNB sky130_fd_pr__nfet_01v8 W=0.48 L=0.15
XP2 Q QN VDDH VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XN1 QN Q VSS VNB sky130_fd_pr__nfet_01v8 W=0.48 L=0.15
XP1 QN Q VDDH VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XNB QN WL BLB VNB sky130_fd_pr__nfet_01v8_lvt W=0.48 L=0.15
.ENDS
