* lsc_tielo: tie-low: diode-connected PMOS holds G high, NMOS drives LO to VSS
.SUBCKT lsc_tielo LO VDDH VSS VPB VNB
XMN0 LO G VSS VNB sky130_fd_pr__nfet_01v8 W=0.48 L=0.15
XMP0 G G VDDH VPB sky130_fd_pr__pfet_01v8 W=0.83 L=0.15
.ENDS
