* lsc_nand2_1: 2-input NAND, supply VDDH: series NMOS (A at VSS), parallel PMOS
.SUBCKT lsc_nand2_1 A B Y VDDH VSS VPB VNB
XMNA n1 A VSS VNB sky130_fd_pr__nfet_01v8 W=0.48 L=0.15
XMNB Y B n1 VNB sky130_fd_pr__nfet_01v8 W=0.48 L=0.15
XMPA Y A VDDH VPB sky130_fd_pr__pfet_01v8 W=0.83 L=0.15
XMPB Y B VDDH VPB sky130_fd_pr__pfet_01v8 W=0.83 L=0.15
.ENDS
