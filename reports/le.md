# Logic element (LUT4 on VDDL, CPN level-converting flip-flop, output mux)

Written by `python -m latchshift.le report` (it builds the macro first if its inputs changed); every
number is measured by ngspice on the Magic-extracted routed macro (parasitic capacitance), bench
templates/le_bench.spice.j2; none is edited.

Structure: the LUT4 of latchshift.lut (its M0..M15 from configuration latches 0..15); lsc_pgen on CLK
and lsc_lcff_cpn on the LUT output (rising-edge flip-flop, VDDL in, VDDH out), then lsc_buf_2 (VDDH);
one lsc_tgmux2l with D0 = LUT output, D1 = buffered flip-flop output, SEL / SELN from Q / QN of
configuration latch 16 (VDDH swing).
No buffer after the mux: **O swings to VDDL in combinational mode (bit 16 = 0) and to VDDH in
registered mode (bit 16 = 1)**. Configuration written through WL0..WL16 with shared BL / BLB.

Bench: configuration XOR4 (INIT = 6996), written through the word and bit lines. Combinational mode: each select raised and lowered in turn (others low), 10 ns per edge; delay select 50 % (VDDL) -> O 50 % (VDDL). Registered mode: I0 raised, CLK rises, I0 lowered, CLK rises, then a clock edge with no data change; delay CLK 50 % (VDDL) -> O 50 % (VDDH). Ramps 50 ps, O load 5 fF. Energy: drawn from VDDH and VDDL (the input, clock and bit-line sources excluded); combinational: over one rise and one fall of the select, halved; registered: per clock cycle in which D and O toggle (mean of the rising and falling cycle), and per clock cycle with D and O unchanged.

| corner | I0 rise / fall ps | I1 rise / fall ps | I2 rise / fall ps | I3 rise / fall ps | CLK -> O rise / fall ps | comb. energy per evaluation fJ, I0 / I1 / I2 / I3 | reg. energy per cycle fJ, O toggles / O steady |
|---|---|---|---|---|---|---|---|
| tt | 1476 / 1705 | 1416 / 1525 | 1032 / 889 | 714 / 693 | 701 / 476 | 176.8 / 115.4 / 60.2 / 45.1 | 318.8 / 55.4 |
| ss | 2490 / 2845 | 2349 / 2521 | 1665 / 1491 | 1171 / 1140 | 1240 / 845 | 145.7 / 95.0 / 49.5 / 37.1 | 262.4 / 45.4 |

Area and build:

- 65 cells (lsc_buf_2 x1, lsc_bufl_4 x1, lsc_cfglatch x17, lsc_invl_1 x20, lsc_invl_2 x6, lsc_invl_4 x2, lsc_lcff_cpn x1, lsc_pgen x1, lsc_tgmux2l x16), 548.3 um2 of cell area; placed by OpenROAD in a core of 831.2 um2 with taps and fill (target utilization 55 %); die 41.17 x 41.17 um (1695.0 um2) with its pin margin;
- detailed-router violations 0, Magic DRC (full) 0 errors, KLayout sky130A_mr.drc 0 errors, netgen LVS against the cells' CDL: Final result: Circuits match uniquely. (build 260.7 s);
- the router reads the library LEF with the met1 / met2 pads over lsc_lcff_cpn/CKP and lsc_pgen/CLK moved from OBS into those pins (le.lef_access: their li1 ports are covered by the cells' own wiring of the same net, DRT-0073 otherwise); the GDS is the cells' own.
