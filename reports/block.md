# Routed block of the row cells

Written by `python -m latchshift.block report` from the last `python -m latchshift.block run`
(flow/block.v placed and routed by flow/block.tcl on our site, tracks and tap pitch; DRC and
LVS of the merged GDS). Numbers measured, not edited.

PDN: VDDH / VSS followpins on met1 (pdngen); met4 straps for VDDH, VSS and VDDL (pdngen); the
rows' met2 VDDL rails (over the cells' abutting VDDL track) are added to the VDDL special net by
flow/pdn.tcl before pdngen, which then drops the VDDL straps onto them with met2-met4 via stacks.

| item | value |
|---|---|
| die | 35.42 x 35.42 um = 1254.6 um2 |
| core (rows) | 7 rows x 25.44 um = 593.0 um2; logic and tie cells fill 39 % of it |
| instances (all) | 95 |
| logic and tie cells | 33 (lsc_buf_1 x3, lsc_buf_2 x2, lsc_buf_4 x2, lsc_bufl_1 x3, lsc_bufl_2 x2, lsc_bufl_4 x2, lsc_inv_1 x2, lsc_inv_2 x2, lsc_inv_4 x2, lsc_invl_1 x3, lsc_invl_2 x3, lsc_invl_4 x2, lsc_invlh_1 x1, lsc_tiehi x2, lsc_tielo x2) |
| tap cells (lsc_tap) | 13; farthest row point from a tap: 13.44 um (limit 15.0 um) |
| fill cells | 49 (lsc_fill_1 x11, lsc_fill_2 x12, lsc_fill_4 x11, lsc_fill_8 x15) |
| detailed-router violations | 0 |
| Magic DRC (full) | 0 errors |
| KLayout DRC (sky130A_mr.drc, feol beol offgrid) | 0 errors |
| netgen LVS vs flow/block.v + CDL | Final result: Circuits match uniquely. |
| run time | 50.2 s (OpenROAD 20.6 s, Magic DRC 2.1 s, KLayout DRC 13.1 s, LVS 13.6 s) |

Timing (OpenSTA, our Liberty, netlist delays without wire parasitics; inputs 0.06 ns ramps, outputs 0.005 pF, all against a 10.0 ns virtual clock):

- ss_100C_1v62_1v12: longest path arrival 1.2641 ns, shortest 0.5341 ns
- tt_025C_1v80_1v25: longest path arrival 0.8012 ns, shortest 0.3699 ns
