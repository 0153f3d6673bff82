* malformed: a device model that is not in sky130A
.SUBCKT lsc_bad A Y VDDH VDDL VSS VPB VNB
XMN0 Y A VSS VNB nfet_made_up W=0.55 L=0.15
.ENDS
