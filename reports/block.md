# Routed block of the row cells

Written by `python -m latchshift.block report` from the last `python -m latchshift.block run`
(flow/block.v placed and routed by the one flow, templates/flow.tcl.j2, on our site, tracks and tap
pitch; DRC and LVS of the merged GDS). Numbers measured, not edited.

Rows: the VDDL cells are fenced into a band of VDDL rows (flow/rows.tcl), whose taps and fillers are
the VDDL-track variants; the other rows hold the VDDH cells and leave met2 free. PDN: VDDH / VSS
followpins on met1 (pdngen); met4 straps for VDDH, VSS and VDDL (pdngen); the VDDL rows' met2 rails
(over the cells' abutting VDDL track) are added to the VDDL special net by flow/pdn.tcl before
pdngen, which then drops the VDDL straps onto them with met2-met4 via stacks.

| item | value |
|---|---|
| die | 35.04 x 39.96 um = 1400.2 um2 |
| core (rows) | 8 rows x 25.44 um = 677.7 um2; logic and tie cells fill 34 % of it |
| VDDL rows | 4 of 8 |
| instances (all) | 100 |
| logic and tie cells | 33 (lsc_buf_1 x3, lsc_buf_2 x2, lsc_buf_4 x2, lsc_bufl_1 x3, lsc_bufl_2 x2, lsc_bufl_4 x2, lsc_inv_1 x2, lsc_inv_2 x2, lsc_inv_4 x2, lsc_invl_1 x3, lsc_invl_2 x3, lsc_invl_4 x2, lsc_invlh_1 x1, lsc_tiehi x2, lsc_tielo x2) |
| tap cells | lsc_tap x8, lsc_tapl x7; farthest row point from a tap: 13.44 um (limit 15.0 um) |
| fill cells | 52 (lsc_fill_1 x6, lsc_fill_2 x4, lsc_fill_4 x7, lsc_fill_8 x10, lsc_filll_1 x6, lsc_filll_2 x4, lsc_filll_4 x2, lsc_filll_8 x13) |
| detailed-router violations | 0 |
| Magic DRC (full) | 0 errors |
| KLayout DRC (sky130A_mr.drc, feol beol offgrid) | 0 errors |
| netgen LVS vs flow/block.v + CDL | Final result: Circuits match uniquely. |
| run time | 86.7 s (OpenROAD 41.5 s, Magic DRC 5.2 s, KLayout DRC 17.8 s, LVS 20.0 s) |

Timing (OpenSTA, our Liberty, netlist delays without wire parasitics; inputs 0.06 ns ramps, outputs 0.005 pF, all against a 10.0 ns virtual clock):

- ss_100C_1v62_1v12: longest path arrival 1.2641 ns, shortest 0.532 ns
- tt_025C_1v80_1v25: longest path arrival 0.8012 ns, shortest 0.3685 ns
