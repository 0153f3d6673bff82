* lsc_nor2_1: 2-input NOR, supply VDDH: series PMOS (A at the supply), parallel NMOS
.SUBCKT lsc_nor2_1 A B Y VDDH VSS VPB VNB
XMNA Y A VSS VNB sky130_fd_pr__nfet_01v8 W=0.48 L=0.15
XMNB Y B VSS VNB sky130_fd_pr__nfet_01v8 W=0.48 L=0.15
XMPA p1 A VDDH VPB sky130_fd_pr__pfet_01v8 W=0.83 L=0.15
XMPB Y B p1 VPB sky130_fd_pr__pfet_01v8 W=0.83 L=0.15
.ENDS
