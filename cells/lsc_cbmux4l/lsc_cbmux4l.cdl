* lsc_cbmux4l: connection-box 4:1 transmission-gate mux on VDDL, Z = D[{S1,S0}]; M0 = S0 ? D1 : D0,
* M1 = S0 ? D3 : D2, Z = S1 ? M1 : M0. Selects in both polarities from configuration latches (VDDH swing:
* regular nfet). One finger per device (as lsc_tgmux2l): it drives only a LUT input's gate, and every
* track terminal it adds is one small transmission gate.
.SUBCKT lsc_cbmux4l D0 D1 D2 D3 S0 S0N S1 S1N Z VDDH VDDL VSS VPB VNB
XMN0 M0 S0N D0 VNB sky130_fd_pr__nfet_01v8 W=0.48 L=0.15
XMP0 M0 S0 D0 VPB sky130_fd_pr__pfet_01v8 W=0.83 L=0.15
XMN1 M0 S0 D1 VNB sky130_fd_pr__nfet_01v8 W=0.48 L=0.15
XMP1 M0 S0N D1 VPB sky130_fd_pr__pfet_01v8 W=0.83 L=0.15
XMN2 M1 S0N D2 VNB sky130_fd_pr__nfet_01v8 W=0.48 L=0.15
XMP2 M1 S0 D2 VPB sky130_fd_pr__pfet_01v8 W=0.83 L=0.15
XMN3 M1 S0 D3 VNB sky130_fd_pr__nfet_01v8 W=0.48 L=0.15
XMP3 M1 S0N D3 VPB sky130_fd_pr__pfet_01v8 W=0.83 L=0.15
XMN4 Z S1N M0 VNB sky130_fd_pr__nfet_01v8 W=0.48 L=0.15
XMP4 Z S1 M0 VPB sky130_fd_pr__pfet_01v8 W=0.83 L=0.15
XMN5 Z S1 M1 VNB sky130_fd_pr__nfet_01v8 W=0.48 L=0.15
XMP5 Z S1N M1 VPB sky130_fd_pr__pfet_01v8 W=0.83 L=0.15
.ENDS
