* lsc_swpass: routing switch, transmission gate between tracks A and B (bidirectional), NMOS gate EN,
* PMOS gate ENB (= !EN), both from a configuration latch (VDDH swing: regular nfet). Nwell (VPB) at VDDH.
* Sizing for routing: two fingers per device (NMOS 2 x 0.48, PMOS 2 x 0.83). Method (python -m
* latchshift.route_cells, reports/route_cells.md, template [route]): on-resistance against the track load
* as a chain of four switches of the candidate size, every node loaded by 10 fF of track wire, the 5 other
* open switches and 4 open connection-box inputs a track node between two tiles carries; VDDL step in,
* 50 % delay per hop (kit models): 1 / 2 / 3 / 4 fingers give 173 / 92 / 68 / 56 ps rising and
* 110 / 64 / 49 / 42 ps falling at tt (340 / 174 / 125 / 103 and 164 / 103 / 79 / 67 ps at ss). Rule: the
* fewest fingers from which one more saves less than 30 % of the per-hop delay at every corner and edge
* (more fingers add area and terminal capacitance to every track and load the unbuffered LE output):
* 1 -> 2 saves up to 49 %, 2 -> 3 at most 28 %, so two. Measured on the extracted cell (closed): DC
* on-resistance 1.0 k (0 V) .. 13.1 k (0.94 V, mid-rail) .. 4.8 k (VDDL) / 2.2 k (VDDH) ohm at tt;
* effective switching resistance 3.2 k (B rising) / 2.2 k (falling) ohm at tt, 5.6 k / 3.5 k at ss.
.SUBCKT lsc_swpass A B EN ENB VDDH VDDL VSS VPB VNB
XMN0 A EN B VNB sky130_fd_pr__nfet_01v8 W=0.48 L=0.15
XMN1 A EN B VNB sky130_fd_pr__nfet_01v8 W=0.48 L=0.15
XMP0 A ENB B VPB sky130_fd_pr__pfet_01v8 W=0.83 L=0.15
XMP1 A ENB B VPB sky130_fd_pr__pfet_01v8 W=0.83 L=0.15
.ENDS
