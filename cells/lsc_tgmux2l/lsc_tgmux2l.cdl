* lsc_tgmux2l: 2:1 transmission-gate mux on VDDL, Z = SEL ? D1 : D0, select in both polarities (SELN = !SEL)
.SUBCKT lsc_tgmux2l D0 D1 SEL SELN Z VDDH VDDL VSS VPB VNB
XMN0 Z SELN D0 VNB sky130_fd_pr__nfet_01v8_lvt W=0.48 L=0.15
XMP0 Z SEL D0 VPB sky130_fd_pr__pfet_01v8 W=0.83 L=0.15
XMN1 Z SEL D1 VNB sky130_fd_pr__nfet_01v8_lvt W=0.48 L=0.15
XMP1 Z SELN D1 VPB sky130_fd_pr__pfet_01v8 W=0.83 L=0.15
.ENDS
