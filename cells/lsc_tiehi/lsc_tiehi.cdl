* lsc_tiehi: tie-high: diode-connected NMOS holds G low, PMOS drives HI to VDDH
.SUBCKT lsc_tiehi HI VDDH VSS VPB VNB
XMN0 G G VSS VNB sky130_fd_pr__nfet_01v8 W=0.48 L=0.15
XMP0 HI G VDDH VPB sky130_fd_pr__pfet_01v8 W=0.83 L=0.15
.ENDS
