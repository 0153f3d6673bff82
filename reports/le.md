# Logic element (LUT4 on VDDL, CPN level-converting flip-flop, output mux)

Written by `python -m latchshift.le report` (it builds the macro first if its inputs changed); every
number is measured by ngspice on the Magic-extracted routed macro (parasitic capacitance), bench
templates/le_bench.spice.j2; none is edited.

Structure: the LUT4 of latchshift.lut (its M0..M15 from configuration latches 0..15 through
lsc_invlh_1); lsc_pgen on CLK and lsc_lcff_cpn on the LUT output (rising-edge flip-flop, VDDL in,
VDDH out), then lsc_buf_2 (VDDH); the output mux as two lsc_swpass into O, one from the LUT output,
one from the buffered flip-flop output, EN / ENB from Q / QN of configuration latch 16 (VDDH swing,
regular NMOS).
No buffer after the mux: **O swings to VDDL in combinational mode (bit 16 = 0) and to VDDH in
registered mode (bit 16 = 1)**. Configuration written through WL0..WL16 with shared BL / BLB.

Bench: configuration XOR4 (INIT = 6996), written through the word and bit lines. Combinational mode: each select raised and lowered in turn (others low), 10 ns per edge; delay select 50 % (VDDL) -> O 50 % (VDDL). Registered mode: I0 raised, CLK rises, I0 lowered, CLK rises, then a clock edge with no data change; delay CLK 50 % (VDDL) -> O 50 % (VDDH). Ramps 50 ps, O load 5 fF. Energy: drawn from VDDH and VDDL (the input, clock and bit-line sources excluded); combinational: over one rise and one fall of the select, halved; registered: per clock cycle in which D and O toggle (mean of the rising and falling cycle), and per clock cycle with D and O unchanged.

| corner | I0 rise / fall ps | I1 rise / fall ps | I2 rise / fall ps | I3 rise / fall ps | CLK -> O rise / fall ps | comb. energy per evaluation fJ, I0 / I1 / I2 / I3 | reg. energy per cycle fJ, O toggles / O steady |
|---|---|---|---|---|---|---|---|
| tt | 1650 / 1963 | 1552 / 1793 | 1063 / 866 | 802 / 761 | 686 / 464 | 173.1 / 114.8 / 58.1 / 45.6 | 319.1 / 51.7 |
| ss | 2777 / 3280 | 2587 / 2953 | 1718 / 1467 | 1313 / 1259 | 1210 / 833 | 142.9 / 94.7 / 48.0 / 37.7 | 263.2 / 42.5 |

Area and build:

- 66 cells (lsc_buf_2 x1, lsc_bufl_4 x1, lsc_cfglatch x17, lsc_invl_1 x4, lsc_invl_2 x6, lsc_invl_4 x2, lsc_invlh_1 x16, lsc_lcff_cpn x1, lsc_pgen x1, lsc_swpass x2, lsc_tgmux2l x15), 556.2 um2 of cell area; placed by OpenROAD in a core of 1023.0 um2 with taps and fill (target utilization 55 %); die 40.32 x 46.62 um (1879.7 um2) with its pin margin;
- detailed-router violations 0, Magic DRC (full) 0 errors, KLayout sky130A_mr.drc 0 errors, netgen LVS against the cells' CDL: Final result: Circuits match uniquely. (build 488.5 s);
