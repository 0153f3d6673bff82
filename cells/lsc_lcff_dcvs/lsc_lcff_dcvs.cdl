* lsc_lcff_dcvs: master-slave level-converting flip-flop, differential (DCVSL) slave. Master latch and
* clock inverter on VDDL; the slave is a VDDH cross-coupled pair written by NMOS stacks whose gates carry
* the VDDL master outputs and CLK. No VDDL-swing signal reaches the gate of a VDDH-powered PMOS.
.SUBCKT lsc_lcff_dcvs D CLK Q VDDH VDDL VSS VPB VNB
* CKB = !CLK on VDDL
XMN0 CKB CLK VSS VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XMP0 CKB CLK VDDL VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
* master input clocked inverter D -> MB, transparent while CLK = 0
XMP1 A1 D VDDL VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XMP2 MB CLK A1 VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XMN2 MB CKB A2 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XMN1 A2 D VSS VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
* M = !MB on VDDL
XMN3 M MB VSS VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XMP3 M MB VDDL VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
* master feedback clocked inverter M -> MB, holds while CLK = 1
XMP4 A3 M VDDL VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XMP5 MB CKB A3 VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XMN5 MB CLK A4 VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
XMN4 A4 M VSS VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
* slave: VDDH cross-coupled inverters S / SB
XMP6 S SB VDDH VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XMN6 S SB VSS VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP7 SB S VDDH VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XMN7 SB S VSS VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* Widths fit the row template (NMOS fingers 0.42..0.48, PMOS fingers <= 0.83): XMN8 / XMN9 1.0 -> 0.96
* (2 x 0.48), XMN10 1.5 -> 1.44 (3 x 0.48), XMN11 0.65 -> 0.84 (2 x 0.42, nfet fingers >= 0.42); W=0.84
* PMOS are two 0.42 fingers, XMP11 two 0.65 fingers.
* DCVSL write stacks, shared clocked foot: M pulls SB low, MB pulls S low, while CLK = 1
XMN8 SB M F VNB sky130_fd_pr__nfet_01v8_lvt W=0.96 L=0.15
XMN9 S MB F VNB sky130_fd_pr__nfet_01v8_lvt W=0.96 L=0.15
XMN10 F CLK VSS VNB sky130_fd_pr__nfet_01v8_lvt W=1.44 L=0.15
* output inverter Q = !SB on VDDH
XMN11 Q SB VSS VNB sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
XMP11 Q SB VDDH VPB sky130_fd_pr__pfet_01v8 W=1.3 L=0.15
.ENDS
