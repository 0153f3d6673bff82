# LUT4 on VDDL beside a LUT4 of the kit's mux4_1

Written by `python -m latchshift.lut report` (it builds the macro first if its inputs changed); every
number below is measured by ngspice on one bench (templates/lut_bench.spice.j2), none is edited.

Designs:

- **ours**: the routed `lut4l` macro, Magic-extracted with parasitic capacitance (wires and diffusion areas);
- **ours_sch**: the same LUT from its LVS reference netlist (the cells' hand-written CDL): no wires, no diffusion areas, as the kit's netlist;
- **kit_vddl**: five `sky130_fd_sc_hd__mux4_1` on VDDL (supply, nwell, bits and selects at VDDL): the same supply as ours;
- **kit_vddh**: five `sky130_fd_sc_hd__mux4_1` on VDDH (bits and selects at VDDH): the conventional single-supply LUT;

Our LUT (Y = lut_init[{I3, I2, I1, I0}], bit k on pin Mk): each VDDH configuration bit enters the VDDL domain through a lsc_invlh_1 (its PMOS source is VDDL, so the VDDH high only shuts it harder; no VDDH level reaches a transmission gate); a tree of 15 lsc_tgmux2l with I0 at the 8 leaves, I1 at level 2, I2 at level 3 and I3 at the root; a lsc_invl_2 after level 2 (drive and bit polarity); lsc_bufl_4 onto Y. Each select is made in both polarities by two VDDL inverters, SiN = !Ii and SiT = !SiN (I0: lsc_invl_4 / lsc_invl_4; I1: lsc_invl_2 / lsc_invl_2; I2: lsc_invl_1 / lsc_invl_1; I3: lsc_invl_1 / lsc_invl_1).

Ours: configuration bits M0..M15 at VDDH levels (as the VDDH configuration latches deliver them), selects I0..I3 and Y at VDDL levels. The kit LUT: four leaf mux4_1 on I0 / I1 over the bits, a root mux4_1 on I2 / I3 over the leaves (X = A[{S1, S0}]), from the kit's transistor netlist in PDK_ROOT (included at run time, never copied), which carries no wire and no diffusion capacitance: compare **ours_sch** with the kit for the circuit, **ours** for what the routed macro costs.

Bench: configuration XOR4 (lut_init = 6996), so that every select edge flips Y; each select is raised and lowered in turn with the others low, 10 ns apart; input ramps 50 ps, Y load 5 fF. Delay: select at 50 % to Y at 50 % of its supply. Energy per evaluation: the energy drawn from VDDH and VDDL over one rise and one fall of the select (Y toggling each time), halved; in brackets the energy the select's source puts into the input pin. Leakage: supply power with all selects low, before the first edge. XOR4 makes every node of the tree under the toggled select switch: the energy is the worst case over configurations.

| corner | design | I0 rise / fall ps | I1 rise / fall ps | I2 rise / fall ps | I3 rise / fall ps | energy per evaluation fJ, I0 / I1 / I2 / I3 (select source) | leakage nW |
|---|---|---|---|---|---|---|---|
| tt | ours | 1319 / 1593 | 1268 / 1411 | 836 / 746 | 590 / 608 | 152.4 / 97.1 / 41.1 / 29.3 (1.2 / 0.9 / 0.3 / 0.4) | 0.44 |
| tt | ours_sch | 634 / 825 | 605 / 772 | 429 / 421 | 356 / 369 | 64.4 / 43.3 / 21.0 / 16.3 (0.7 / 0.3 / 0.2 / 0.2) | 0.44 |
| tt | kit_vddl | 634 / 1841 | 577 / 1623 | 344 / 881 | 288 / 654 | 37.7 / 27.2 / 10.6 / 7.4 (0.8 / 0.8 / 0.2 / 0.3) | 0.11 |
| tt | kit_vddh | 253 / 540 | 229 / 471 | 139 / 265 | 116 / 192 | 83.2 / 60.0 / 22.6 / 15.6 (1.2 / 1.5 / 0.3 / 0.7) | 0.28 |
| ss | ours | 2243 / 2652 | 2107 / 2328 | 1363 / 1249 | 973 / 998 | 125.7 / 79.9 / 33.8 / 24.1 (1.0 / 0.7 / 0.3 / 0.3) | 2.95 |
| ss | ours_sch | 1059 / 1344 | 1002 / 1237 | 688 / 679 | 573 / 587 | 52.5 / 35.1 / 17.1 / 13.2 (0.6 / 0.3 / 0.1 / 0.1) | 2.74 |
| ss | kit_vddl | 1272 / 3796 | 1144 / 3347 | 667 / 1815 | 541 / 1355 | 30.4 / 21.8 / 8.5 / 6.0 (0.7 / 0.6 / 0.1 / 0.3) | 0.10 |
| ss | kit_vddh | 418 / 928 | 376 / 812 | 224 / 451 | 181 / 331 | 67.4 / 48.1 / 18.4 / 12.7 (1.2 / 1.3 / 0.3 / 0.6) | 0.21 |

Ratios (delay: mean over the 8 select edges; energy: mean over the 4 selects, source included):

| corner | ratio | delay | energy | leakage |
|---|---|---|---|---|
| tt | ours_sch / kit_vddl | 0.64 | 1.72 | 4.04 |
| tt | ours_sch / kit_vddh | 2.00 | 0.79 | 1.58 |
| tt | ours / kit_vddl | 1.22 | 3.80 | 4.02 |
| tt | ours / kit_vddh | 3.80 | 1.74 | 1.58 |
| tt | ours / ours_sch | 1.90 | 2.21 | 1.00 |
| ss | ours_sch / kit_vddl | 0.51 | 1.74 | 28.61 |
| ss | ours_sch / kit_vddh | 1.93 | 0.79 | 12.79 |
| ss | ours / kit_vddl | 1.00 | 3.88 | 30.73 |
| ss | ours / kit_vddh | 3.74 | 1.77 | 13.74 |
| ss | ours / ours_sch | 1.94 | 2.23 | 1.07 |

Area and build:

- ours: 44 cells (lsc_bufl_4 x1, lsc_invl_1 x4, lsc_invl_2 x6, lsc_invl_4 x2, lsc_invlh_1 x16, lsc_tgmux2l x15), 284.5 um2 of cell area; placed by OpenROAD in a core of 441.2 um2 with taps and fill (target utilization 65 %); die 31.68 x 33.30 um with its pin margin;
- kit: 5 x sky130_fd_sc_hd__mux4_1 = 131.4 um2 of cell area (nothing converts the VDDH bits, no taps, no routing);
- the macro: detailed-router violations 0, Magic DRC (full) 0 errors, KLayout sky130A_mr.drc 0 errors, netgen LVS against the cells' CDL: Final result: Circuits match uniquely. (build 310.6 s).
