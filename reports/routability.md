# Routability: the library in real blocks

Written by `make routability` (`python -m latchshift.routability run` and `report`); numbers measured,
not edited. Each block is placed and routed by OpenROAD on our site and tracks with the one flow
(templates/flow.tcl.j2): the cells that draw from VDDL are fenced into a band of VDDL rows, the only
rows with the met2 VDDL rail; every other row leaves met2 to the router. gcd's logic is ORFS's gcd
synthesized by yosys onto our VDDH logic cells with its flip-flops cut into ports (no VDDL cell: no
VDDL row). Utilization = logic and tap cells over the core rows. make test rebuilds every block and
compares its row below with this report (run times are not compared).

| block | utilization setting (%) | cells + taps / core (%) | cells | taps | cell area (um2) | core (um2) | die (um) | VDDL rows | router iterations | router violations | wire length (um) | Magic DRC | KLayout DRC | LVS |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| gcd | 75 | 82.2 | 472 | 94 | 2920.3 | 3917.7 | 71.52 x 76.59 | 0 of - | 16 | 0 | 12144 | 0 | 0 | match |
| block | 35 | 41.5 | 33 | 15 | 233.4 | 677.7 | 35.04 x 39.96 | 4 of 8 | 4 | 0 | 357 | 0 | 0 | match |
| cfgarray | 50 | 57.8 | 115 | 56 | 1139.7 | 2282.5 | 58.56 x 59.94 | 5 of 14 | 15 | 0 | 5033 | 0 | 0 | match |
| lut | 65 | 73.2 | 44 | 12 | 284.5 | 441.2 | 31.68 x 33.30 | 6 of 6 | 13 | 0 | 1139 | 0 | 0 | match |
| le | 55 | 61.9 | 66 | 24 | 556.2 | 1023.0 | 40.32 x 46.62 | 6 of 10 | 13 | 0 | 1807 | 0 | 0 | match |
| tile | 55 | 62.8 | 222 | 96 | 2081.1 | 3804.2 | 81.60 x 46.62 | 8 of 14 | 32 | 0 | 8509 | 0 | 0 | match |

Run time (OpenROAD from floorplan to detailed route; this machine, shared with the other builds):

| block | OpenROAD CPU (s) | OpenROAD wall (s) | threads |
|---|---|---|---|
| gcd | 170.0 | 111.0 | 4 |
| block | 2.2 | 1.3 | 4 |
| cfgarray | 70.4 | 45.8 | 4 |
| lut | 114.9 | 37.6 | 4 |
| le | 143.0 | 56.3 | 4 |
| tile | 1280.6 | 714.3 | 4 |

## Beside ORFS's gcd on the kit's cells

| design | cells | taps | cell area (um2) | core (um2) | cells + taps / core (%) | router iterations | router violations | wire length (um) | OpenROAD CPU (s) | OpenROAD wall (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| gcd, ours (75 % setting) | 472 | 94 | 2920.3 | 3917.7 | 82.2 | 16 | 0 | 12144 | 170.0 | 111.0 |
| gcd, ORFS on sky130hs (CORE_UTILIZATION 50) | 482 | 62 | 5252.342 | 6212.981 | 86.13 | 4 | 0 | 9183.0 | 115.43 | 70.9 |

ORFS's row is its own flow as shipped (its synthesis keeps the flip-flops, which ours cuts into ports),
so cell counts and areas differ in kind; the router's effort is the comparison.

gcd's timing (OpenSTA, inputs 0.06 ns ramps, outputs 0.005 pF, a 10.0 ns virtual clock; wires: parasitics extracted by OpenRCX from the routed layout):

| corner | longest arrival, wires (ns) | without wires (ns) | shortest arrival, wires (ns) |
|---|---|---|---|
| ss_100C_1v62_1v12 | 7.5027 | 5.1745 | 0.1947 |
| tt_025C_1v80_1v25 | 5.2408 | 3.5868 | 0.1375 |

## The tile and the 2x2 macro

The logic tile (latchshift.tile: one LUT4 with its CPN level-converting flip-flop, connection boxes over W0..3 / S0..3, a disjoint switch box of 4 tracks per side, four output switches, the 8 x 8 configuration array and the configuration feed-throughs) is the block `tile` above: its VDDL rows interleaved with its VDDH rows (vddl_band = "interleaved"), 8 of 14 rows VDDL, in pairs that share a VDDH rail, every VDDL pair beside a VDDH pair. The configuration latches sit in the VDDH rows; the LUT, the flip-flop, the switches, the decoders and the feed-throughs in the VDDL rows. The 2x2 macro is four such tiles abutted by klayout.db (latchshift.macro), checked as one layout: Magic DRC (full), the kit's KLayout deck, netgen LVS against the macro netlist composed from the cells' CDL. make test rebuilds both and compares these rows.

| assembly | tiles | LUT4s | die (um) | area (um2) | area per LUT4 (um2) | instances | Magic DRC | KLayout DRC | LVS |
|---|---|---|---|---|---|---|---|---|---|
| tile | 1 | 1 | 81.60 x 46.62 | 3804.2 | 3804.2 | 578 | 0 | 0 | match |
| macro2x2 | 4 | 4 | 163.20 x 93.24 | 15216.8 | 3804.2 | 2312 | 0 | 0 | match |

Check CPU time (each tool's own CPU seconds, all its threads; not compared):

| assembly | Magic DRC (s) | KLayout DRC (s) | extraction and LVS (s) |
|---|---|---|---|
| tile | 2.7 | 5.2 | 52.5 |
| macro2x2 | 9.1 | 11.4 | 224.2 |

Area per LUT4 beside two published sky130 FPGA tiles (their figures as issue 15 cites them, not measured here):

| tile | what it holds | area per LUT4 (um2) |
|---|---|---|
| latchshift tile (measured, this build) | 1 LUT4 + CPN-LCFF, 4 tracks per side, 64 latch bits (57 used) | 3804.2 |
| FABulous LUT4AB on sky130 hd | 8 LUT4 + flip-flops, a wide channel, 616 latch bits | 6244 |
| SOFA HD | 40-track channel, scan-chain configuration | 4250 |

## Goals

Targets from tech/template.toml [routability]; an unmet goal is listed by make test at its end (`python -m latchshift.unmet`).

| goal | target | measured | status |
|---|---|---|---|
| gcd's logic routes clean at a utilization of at least | 75 % | 82.2 % (0 violations) | met |
| gcd's OpenROAD run (floorplan to detailed route) takes at most | 180 s | 111.0 s wall (4 threads, 170.0 s CPU) | met |
| lut routes clean at a utilization of at least | 65 % | 73.2 % (0 violations) | met |
| le routes clean at a utilization of at least | 65 % | 61.9 % (0 violations) | unmet |
| cfgarray routes clean at a utilization of at least | 65 % | 57.8 % (0 violations) | unmet |
| tile routes clean at a utilization of at least | 70 % | 62.8 % (0 violations) | unmet |
| tile area per LUT4 at most | 4250 um2 | 3804.2 um2 | met |
