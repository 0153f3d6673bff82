* two extractions of one small cell: same elements, capacitors in another order and node order
.subckt pexcase VSS VDD A Y
X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.55 l=0.15
X1 Y A VDD VDD sky130_fd_pr__pfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=0.9 l=0.15
C0 VSS A 0.01f
C1 Y A 0.02f
C2 VSS VDD 0.05f
.ends
