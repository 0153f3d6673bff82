# latchshift

A SKY130 standard-cell library and FPGA logic tile for clustered voltage scaling: LUTs and routing on
VDDL = 1.25 V, level-converting flip-flops delivering VDDH = 1.8 V.

## Two commands

```
make          # creates .venv, installs the Python packages, builds every cell's layout and characterisation,
              # and the logic tile and its 2x2 macro (OpenROAD, DRC, LVS), into build/
make test     # every check of every cell, the damaged copies and the bad-input cases, then a summary
```

Needs on PATH: python3 (3.11+), magic, netgen, ngspice, klayout, iverilog/vvp, openroad, sta;
`PDK_ROOT` pointing at the folder holding `sky130A`; `FLOW_HOME` pointing at OpenROAD-flow-scripts' `flow`
folder (the block reads the kit's sky130hs technology LEF from its platform at run time). `make test` runs the checks in parallel (`JOBS=N` to change; default
`nproc`). `.ci/run` runs exactly these two commands.

## What the check costs (CI)

Measured (`reports/ci_cost.md`, from the runs' records): before this work the whole check (`.ci/run` on a
fresh clone) took 252.6 core-minutes and 52.2 minutes on 8 cores. After it, 106.1 core-minutes and 29.8 minutes
under `taskset -c 2-7` (6 cores; commit d2c2167), and 131.4 core-minutes and **67.2 minutes under `taskset -c
0,1`** (2 cores; commit e2b974e, the routers still at 4 threads): on two cores the check does not yet end within
CI's 60 minutes. A later two-core run with the routers at two threads (f773cab, beside a four-core run on the
same machine) had spent 43 minutes in `make` when it was stopped (CPU time grows when runs share a machine:
the tile's router took 30 core-minutes alone on 6 cores and 40 to 46 beside other runs). What still costs most,
per run on 6 cores: the tile's detailed routing (30 core-minutes: 32 router iterations, one of them 13
core-minutes), the characterisation (30: the flip-flop `lsc_lcff_dcvs`'s setup / hold / width searches are 20
of it, 19 bisection steps per grid point with Q read as late as before), the LE's truth tables (10: 19
configurations x 2 corners written through the word and bit lines) and the four blocks that `make test` places
and routes (LE, LUT, configuration array, gcd: 13 together). The goals (CPU <= 100 core-minutes, 2 cores <= 60
minutes, 8 cores <= 20 minutes, tech/template.toml `[ci]`) are rows of the unmet list until a run meets them.
The last run (41a4244, all 8 cores, nothing else running) passed in 43.0 minutes and 155.8 core-minutes: the
same work cost half again the CPU of the 6-core run four hours earlier (characterisation 41.7 against 29.8,
the tile's router 49.2 against 30.1), so CPU figures from different hours of this machine differ by that much.
In that run the tile's router also waited five minutes for its four slots while the characterisation held
them all (a multi-slot request holds the queue): `make` took 31 minutes.

Every tool process of a run (make's steps, the test workers and their pools together) takes one of `JOBS`
slots per thread it runs (`build/slots`, `latchshift.tools.slot`; OpenROAD its `set_thread_count`), so a run
never runs more tool threads than it has cores. Each make
step, each test and each tool process writes its CPU (user + sys, children included) into `build/cost/`;
`make test` ends with the run's CPU total, and `make ci-cost` runs the whole check from an empty `build/`
and writes `reports/ci_cost.md` (per step, per test file, tool process counts, the costliest tests) beside
the runs before it (`reports/ci_cost.json`). What makes a run cheap without skipping anything:

- ngspice runs one thread (`.spiceinit` in its work folder, written by `tools.run`; its default second
  thread doubled the CPU of larger decks and did not shorten them; `tests/test_models.py` counts the
  threads in `/proc/PID/task`);
- decks load the kit's model section from a file of its own (`config.model_lib`: the section's lines of
  `combined/sky130.lib.spice`, including the kit's own model files): ngspice reads every section's includes
  of a library file, 5.7 s of CPU per process with the kit's file, 0.2 s with the section alone, the same
  figures digit for digit (`tests/test_models.py`);
- Magic extracts the LVS netlist without capacitance (the same netlist, `tests/test_extract.py`; the 2x2
  macro in 6 s against 225 s);
- the latches' setup / hold / width searches run each transient only as long as its x needs (flip-flops,
  which resolve slowly near the boundary, read Q as long after the clock edge as before; their figures moved
  by at most 2.7 ps, 0.3 %); cells measured not to settle at the table's half periods start at the longer
  ones (`settle_scale` in cell.toml) instead of running twice;
- setup and hold searches start within `constraint_near_ns` of the neighbouring grid point's result and
  take the whole range when that bracket does not hold the boundary; every search still ends at
  `bisect_resolution_ps` (the tables moved by at most 0.06 ps);
- the LUT and LE truth-table runs use a 200 ps largest step, checked against 50 ps runs in
  `tests/test_lut.py` / `tests/test_le.py` (every sample within `run_option_max_frac` of its rail);
- the KLayout deck checks every cell's two contexts in one run (`verify.drc_klayout_contexts`: the layouts
  side by side, every copied cell renamed after its layout, each error given to the layout whose cell it is
  reported in; `tests/test_damaged.py` puts a damaged copy between two good layouts);
- gcd's build extracts no parasitic netlist (its timing comes from OpenRCX);
- an off-grid re-simulation or constraint re-measurement is kept once per inputs beside the
  characterisation cache (`characterise._once`): the table check and its halved-table copy share one run.

## The row template

`tech/template.toml` is the one table: row height 3.33 um, our site `lsc_core3v33` (0.48 um), track
definitions, the VDDH/VSS met1 rails (0.48 um) over li1 rails, the VDDL met2 track (centre y = 2.72 um,
0.30 um wide, crossing every VDDL cell so that abutted cells of a VDDL row form a continuous VDDL rail; VDDH
cells leave met2 free, see "VDDL rows" below), the diffusion rows, poly
contact rows, nwell, implant split, npc band, lvtn extent, the tap cell's geometry and pitch, the design
rules the generators build to, the simulation corners and the pass limits. The generators and the checks
read it; nothing repeats its numbers.

## Nwell bias of VDDL cells

Every nwell, in VDDH and VDDL cells alike, is biased at **VDDH** through the tap cell (`lsc_tap`: N+ tap
to VDDH, P+ tap to VSS); the PMOS of VDDL cells have their source on VDDL and their body on VDDH. Why:

- one continuous nwell along the row: VDDL and VDDH cells abut with no well break (two nwells at
  different potentials would need the 1.27 um nwell.2a spacing between them);
- the source-body junction of a VDDL PMOS is reverse-biased by VDDH - VDDL = 0.55 V, never forward,
  so there is no latch-up trigger from the VDDL domain and the tap cell serves both domains;
- the reverse body bias raises the VDDL PMOS threshold: measured on the extracted `lsc_invl_1`
  (`reports/nwell_bias.md`), the PMOS-off leakage from VDDL falls by 96 % (tt) / 91 % (ss) and the
  rising delay grows by 23 % (tt) / 30 % (ss) against an nwell at VDDL; the falling delay is unchanged.
  We take the leakage and the shared well; the lost pull-up drive is bought back by sizing.

## Corners

| corner | models | temperature | VDDH | VDDL |
|---|---|---|---|---|
| tt | tt | 25 C | 1.80 V | 1.25 V |
| ss | ss | 100 C | 1.62 V | 1.125 V (both 10 % low) |

## Cells

| cell | function | supply | drive |
|---|---|---|---|
| lsc_inv_1/2/4 | Y = !A | VDDH | 1, 2, 4 fingers (Wn 0.48, Wp 0.83 per finger) |
| lsc_buf_1/2/4 | Y = A | VDDH | one-finger first stage, 1/2/4-finger output |
| lsc_invl_1/2/4 | Y = !A | VDDL (lvt NMOS, PMOS source on VDDL) | as lsc_inv |
| lsc_bufl_1/2/4 | Y = A | VDDL | as lsc_buf |
| lsc_invlh_1 | Y = !A | VDDL output, A from VDDH (a configuration latch) | Wn 0.48 (regular NMOS: its gate sees VDDH levels), Wp 0.83; the LUT's configuration entry |
| lsc_nand2_1, lsc_nor2_1 | Y = !(A & B), Y = !(A \| B) | VDDH | one finger per input |
| lsc_nand2l_1, lsc_nor2l_1 | as above | VDDL | as above |
| lsc_tiehi, lsc_tielo | HI = 1, LO = 0 | VDDH | diode-connected device holds the driver's gate |
| lsc_tap | nwell to VDDH, substrate to VSS | VDDH | 2 sites; every 28 sites (13.44 um) meets LU.2/LU.3 (15 um); VDDH rows (no VDDL track) |
| lsc_tapl | as lsc_tap, with the VDDL track | VDDH | the tap of VDDL rows |
| lsc_fill_1/2/4/8 | filler | - | rails, nwell; VDDH rows (no VDDL track) |
| lsc_filll_1/2/4/8 | filler with the VDDL track | - | the fillers of VDDL rows |
| lsc_tgmux2l | Z = SEL ? D1 : D0 (SELN = !SEL), transmission gates | VDDL | LUT tree element, no drive of its own |
| lsc_swpass | routing switch: a transmission gate between tracks A and B (bidirectional), closed while EN = 1 (ENB = !EN) | A, B on VDDL (passes VDDH levels too); EN, ENB from a configuration latch (VDDH) | two fingers per device (Wn 2 x 0.48, Wp 2 x 0.83), sized on a track-load chain (`reports/route_cells.md`); no drive of its own |
| lsc_cbmux4l | connection box: Z = D[{S1,S0}] (S0N = !S0, S1N = !S1), two levels of transmission gates | D0..D3, Z on VDDL; selects from configuration latches (VDDH) | one finger per device, no drive of its own; the tile's 8:1 box is two of these and two lsc_swpass |
| lsc_cfglatch | configuration latch: WL ? Q = BL, QN = BLB : hold | VDDH state, VDDL WL/BL/BLB | cross-coupled inverters, lvt NMOS pass gates; WL on met1 across the cell |
| lsc_pgen | shared pulse generator: CKP high for ~3 inverter delays after each rising CLK, CKPB = !CKP | VDDL | five-finger CKP driver; drives up to 8 lsc_lcff_cpn (Liberty loads up to 30 fF) |
| lsc_lcff_cpn | clocked pseudo-NMOS level-converting pulsed flip-flop (pulsed latch: Q follows D while CKP = 1) | D, CKP on VDDL; Q on VDDH | with lsc_pgen in front: a rising-edge flip-flop on CLK |
| lsc_lcff_ppr | pulse-precharged level-converting pulsed flip-flop (pulsed latch: X precharged from VDDH while CKPB = 1, evaluated while CKP = 1; CKPB = !CKP) | D, CKP, CKPB on VDDL; Q on VDDH | with lsc_pgen (CKP and CKPB) in front: a rising-edge flip-flop on CLK, 2 per generator; D must not change while CKP is high (no Liberty view yet, see Work in progress) |
| lsc_lcff_dcvs | master-slave level-converting flip-flop, rising edge, differential (DCVSL) VDDH slave | D, CLK on VDDL; Q on VDDH | no VDDL signal on a VDDH PMOS gate |

Each folder `cells/<cell>/` holds `cell.toml` (kind, supply, pins, route), the hand-written CDL
(`<cell>.cdl`, sky130 X-card devices: used by netgen) and the Verilog model with a specify block.

### Which route made each cell, and why

Cells are drawn by the gdstk generator `src/latchshift/layout.py` from the template, except where noted:

- VDDL cells (`lsc_invl_*`, `lsc_bufl_*`) cannot be made by lclayout 0.0.18: it allows one supply and
  one ground net, drops body pins (their PMOS source is VDDL, body VDDH) and draws lvt devices as plain
  nfets (no lvtn layer).
- `lsc_invlh_1` is a VDDL cell (PMOS source on VDDL, body on VDDH), out of lclayout's reach like the
  other VDDL inverters; the generator lays no lvtn under it, as its CDL's NMOS is regular.
- `lsc_tap`, `lsc_tapl`, `lsc_fill_*` and `lsc_filll_*` have no transistors, which is lclayout's only input.
- `lsc_cfglatch` has lvt pass gates beside regular NMOS (lclayout draws no lvtn) and a met1 word line.
- `lsc_inv_1/2/4`, `lsc_tiehi`, `lsc_tielo` are made by **lclayout** (`route = "lclayout"` in their
  cell.toml). `src/latchshift/lclayout_tech.py` generates lclayout's tech file from the template;
  `src/latchshift/lclayout_route.py` runs lclayout on the cell's CDL (nmos/pmos model names, as lclayout
  decides channel type by the model name's first letter), post-processes the result on the template
  (implants, npc, rails, VDDL track, body pins, pin purposes, li1 end extensions, notch fills, each
  checked against the other nets) and stores it as a committed source, `cells/<cell>/<cell>.lclayout.json`,
  because lclayout's output differs run to run; the build rebuilds the layout from that file
  (`make lclayout` reruns lclayout, slow and not part of `make`). These cells pass every check below.
- `lsc_buf_1/2/4` are single-supply too, but lclayout's router never routed a buffer (every variant
  tried; `reports/lclayout.md`), so they come from the gdstk generator.
- `lsc_nand2_1`, `lsc_nor2_1` (single-supply) have not been tried in lclayout yet; gdstk for now.
- `lsc_tgmux2l` (the LUT's 2:1 transmission-gate mux on VDDL) is drawn by its own gdstk generator
  (`src/latchshift/layout_lut.py`, `kind = "custom"`): a VDDL cell with lvt NMOS, out of lclayout's reach.
- The routing cells `lsc_swpass` and `lsc_cbmux4l` come from the same generator file (`layout_lut:swpass`,
  `layout_lut:cbmux4`): transmission gates have no supply connection and every gate split between an NMOS
  and a PMOS half on different nets, which lclayout 0.0.18 cannot draw (no body pins, one supply row). Their
  NMOS are regular (their gates see VDDH configuration bits: no lvtn, cell.toml `pin_supply`). The 4:1 mux
  is three 2:1 blocks on separate diffusion islands, its internal nodes joined by met1 bridges and its S0 /
  S0N pads by met2 lines; the switch has two fingers per device (A | B | A columns, its NMOS and PMOS
  halves joined by poly bars). The mcons and vias of their pins are part of the LEF port (so that a router
  never lands a cut of its own partly over one); `tests/test_route_cells.py` routes both in a small
  OpenROAD block (`tests/cases/route_access.v`): no DRT-0073, zero DRC, LVS match.
- The sequential cells `lsc_pgen`, `lsc_lcff_cpn` (`src/latchshift/layout_seq.py`, a column placer on
  the template), `lsc_lcff_ppr` (`src/latchshift/layout_ppr.py`) and `lsc_lcff_dcvs`
  (`src/latchshift/layout_dcvs.py`), the last two on the same placer, are gdstk cells:
  they mix VDDL and VDDH devices (two supply nets besides VSS) and lvt with regular NMOS, both outside
  lclayout 0.0.18.

## Checks (`make test`)

Per cell, each a pytest test and a column of the summary:

- `drc_magic_taps`, `drc_magic_array`: Magic `drc(full)` with the cell between two tap cells, and in an
  abutment array (five rows: three of the cell's own row kind, one upright, one flipped above sharing
  VDDH, one flipped below sharing VSS and shifted by fillers so that cells meet corner to corner, the cell
  abutted to itself, to an x-mirrored copy, to the taps, fillers and three neighbours of its kind
  (VDDL rows: `lsc_tapl`, `lsc_filll_*`, `lsc_invl_1`, `lsc_bufl_1`, `lsc_nor2l_1`; VDDH rows: `lsc_tap`,
  `lsc_fill_*`, `lsc_inv_1`, `lsc_tiehi`, `lsc_nand2_1`); then a row of the other kind above the flipped
  upper row, sharing its VSS, and one below the flipped lower row, sharing its VDDH, so that a VDDL row's
  track lies beside a VDDH row's rail): zero errors.
- `drc_klayout_taps`, `drc_klayout_array`: the kit's `sky130A_mr.drc` with feol, beol and offgrid on, on
  the same layouts: zero errors (in `make test` every cell's two layouts in one KLayout run, each error
  given to its layout; `python -m latchshift check CELL drc_klayout_taps` runs one layout alone).
- `lvs`: Magic extraction, netgen with the kit's setup against the hand-written CDL. Cells without
  devices (fill, tap) must show exactly the CDL's ports; each tap also passes LVS of an inverter of its
  row kind (`lsc_inv_1` between `lsc_tap`, `lsc_invl_1` between `lsc_tapl`) placed between two copies,
  flattened, with the bodies on the rails (the tap's purpose).
- `sim_tt`, `sim_ss`: Magic extraction with parasitic capacitance, ngspice at the corner. Logic cells:
  every input combination (and back) from the Verilog model's truth table (Icarus Verilog runs the
  model), 5 fF load; outputs within 5 % of their rail (VDDL cells: of VDDL). Sequential cells give
  their own step sequence in cell.toml (the latch: write 1, hold while the bit lines flip, write 0,
  hold, ...), and the Verilog model run on the same steps gives the expected outputs. Inputs swing to
  their own supply (cell.toml `pin_supply`: a routing cell's selects to VDDH); complement pins
  (`complements`, e.g. S0N = !S0) are always driven as the inverse of their pin, so only legal codes are
  applied. An output the model leaves `z` (the switch open; cell.toml `three_state`) must keep the level it
  had: `lsc_swpass`'s sequence opens the switch after each edge and moves A both ways (isolation). Tie cells: DC, 1 MOhm load to
  the other rail, output within 5 % of its rail. Tap and fill: DC, every supply draws under 1 nA.

Damaged copies (tests/test_damaged.py) must be caught: a li1 spacing cut below li.3 (both decks), the only
contact of an input removed, the inner node of a buffer cut, a buffer's input and output swapped in the
CDL, a device missing from the CDL, a device 20 % wider in the CDL than drawn (all LVS: netgen's
property errors count as a mismatch), an inverter's pull-up cut (simulation). Bad input
(tests/test_bad_input.py): malformed CDL files in tests/cases/, an unknown cell or check, no PDK_ROOT, a
missing tool: one line naming the cause, nothing left in build/.

Library-wide: no cell equals a kit cell (KLayout XOR of diff, poly, li1, met1 against every
sky130_fd_sc_hd and sky130_fd_sc_hs cell at both abutting alignments; hdll has no GDS on this machine;
`reports/originality.md`), and a copied kit cell is caught.

## Views

- LEF: `cells/<cell>/<cell>.lef` and `lef/latchshift.lef` (all macros), `lef/latchshift_site.lef` (our
  SITE), written by `python -m latchshift.lef` from the layout and the template. A signal pin's PORT is
  its drawn pin shape and every li1 / met1 / met2 shape of its net (connectivity through mcon and via on
  the layout): a cell's own metal over a li1 pin (lsc_pgen/CLK, lsc_lcff_cpn/CKP) is the pin, not an
  obstruction, or the router finds no access point (DRT-0073). OBS holds the other metal and every mcon /
  via cut (a router via must not land partly over a cell's cut). `make test` checks the files equal a
  regeneration, that every PORT lies on its drawn shape or its net's metal, that all of that metal is in
  the PORT and that no OBS shape touches a signal PORT on its layer (a moved pin, or a pin's metal left
  in OBS, is caught).
- Liberty: `lib/latchshift__tt_025C_1v80_1v25.lib` and `lib/latchshift__ss_100C_1v62_1v12.lib` from our
  own ngspice runs on the extracted cells (7 x 7 NLDM delay/transition, internal power, pin capacitance,
  leakage per state; slews 20-80 %, delays at 50 % of each pin's own supply). `make liberty` rewrites
  them; `make test` checks they equal a regeneration, reads them with liberty-parser and OpenSTA, and
  re-simulates one arc per cell off the grid (within 10 %; a halved delay is caught). Arcs come from
  the cell's function (checked against its Verilog model): one per input, side inputs at their
  non-controlling value. The configuration latch is a Liberty latch (enable WL, data BL; BL and BLB are
  assumed complementary), WL->Q/QN arcs, BL/BLB setup and hold against WL falling and the WL minimum
  pulse width bisected on the extracted netlist; its inputs relate to VDDL, its outputs to VDDH.
  The same method, named by a `[latch]` table in cell.toml, makes `lsc_lcff_cpn` a Liberty latch (enable
  CKP, data D: the pulsed latch); a `[flop]` table makes `lsc_lcff_dcvs` a Liberty `ff` (clocked_on CLK,
  next_state D, CLK->Q rising_edge, setup/hold_rising, CLK high min_pulse_width). Its clock is the sum of
  two sources in series in the characterisation deck: a first pulse writes the start state (whatever DC
  solution the slave began in), the second is the edge under test. A `[pulse]` table makes `lsc_pgen` a
  pulse generator: a CLK->CKP `rising_edge` arc whose cell_rise and cell_fall are both measured from the
  rising clock edge (the pulse's rise and its end; CKPB, whose equally short low pulse reaches ground only
  under a few fF at ss, is checked in every point but has no timing tables: it serves the generator's own
  driver and the PPR comparison design), internal energy of the whole clock
  cycle split over the pulse's two edges, and every grid point must give a pulse that reaches VDDL; its
  tables span 0.2 x the template's loads and 0.4 x its slews (`load_scale`, `slew_scale` in cell.toml:
  beyond them the pulse no longer reaches the rail at tt), which its max_capacitance / max_transition
  state. The datasheet gives its pulse width (tt 643 ps, ss 969 ps at 60 ps slew, 5 fF).
  Flip-flop and pulse-generator step sequences in the extracted-netlist check compare only from the
  Verilog model's first defined output on (a flip-flop's Q is unknown before its first clock edge).
  Transmission-gate cells with selects in both polarities (`lsc_cbmux4l`, `lsc_swpass`) use the
  combinational method on their legal codes only (cell.toml `complements`): each arc of a complement pin
  is a transient of its own with its partner switching the other way. `lsc_swpass` is characterised
  A -> B at VDDL (`method = "comb"` beside its step sequence); its B is `three_state` while EN is low,
  and EN / ENB, which only open and close it, have a capacitance (from a transient of their own) and no arc.
- Verilog: `cells/<cell>/<cell>.v`, power pins under `USE_POWER_PINS`, specify blocks (`lsc_swpass`:
  `tranif1` / `tranif0`, the two transistors as bidirectional switches).
- Datasheets: `cells/<cell>/<cell>_datasheet.md` (layout pictures rendered into build/).

## VDDL rows: where VDDL reaches the cells

VDDL enters every VDDL cell on a dedicated met2 track (y = 2.72 um, 0.30 um), but only where VDDL is used:

- A cell carries the track (a VDDL pin in its CDL, LEF, Liberty and Verilog) exactly when it is a VDDL cell:
  it draws from VDDL (`lsc_invl_*`, `lsc_bufl_*`, `lsc_invlh_1`, `lsc_nand2l_1`, `lsc_nor2l_1`, `lsc_pgen`,
  the three level-converting flip-flops), or it is a transmission-gate cell of the VDDL logic and routing
  (`lsc_tgmux2l`, `lsc_swpass`, `lsc_cbmux4l`: VDDL signals, no supply of their own). VDDH logic, the ties and
  the configuration latch draw nothing from VDDL and leave met2 free. Fillers and taps come in both variants
  (`lsc_fill_*` / `lsc_filll_*`, `lsc_tap` / `lsc_tapl`). `cells.vddl_rule` checks every CDL
  (`tests/test_library.py`).
- A block is built of VDDH rows and VDDL rows (clustered voltage scaling in the layout). The one flow of every
  block (`templates/flow.tcl.j2`, `flow/rows.tcl`) fences the VDDL cells into a band of whole rows (an
  OpenROAD region and group, honoured by global and detailed placement), sized so that the fuller of the two
  regions is as empty as it can be (each two rows at least where the core has four: global placement
  diverged on a one-row region), at the bottom, middle or top of the core (`vddl_band` of the block's
  template section); when every cell is a VDDL cell, every row is a VDDL row. After placement the taps and
  fillers of the VDDL rows are replaced in place by their track variants, so that each VDDL row's track is
  continuous from cell to cell.
- `vddl_band = "interleaved"` (the tile): the rows go in pairs that share a VDDH rail (an R0 row and the
  flipped row above it); since a VDDL row's met2 rail lies 0.61 um from its VDDH rail, a VDDL pair carries
  both its rails about that shared rail, and VSS rails, which met2 crosses freely, border every pair. The
  VDDL pairs (the balance above, over pairs) and the VDDH pairs alternate evenly, so a VDDH row's met2
  reaches the VDDL row beside it without crossing a VDDL rail, and only met4 crosses a VDDL pair. (With one
  band, every net from the tile's configuration latches to its switches had to cross the whole band on met4,
  between the straps: the global router ended congested at 55 %; with unpaired interleaved rows the router
  kept shorting met2 over the VDDL rails of rows whose rails faced the VDDH rows; both measured.) The fence
  is one region box per run of VDDL rows. `strap_pitch` (default the tap pitch) spaces the met4 straps.
- The PDN (`flow/pdn.tcl`): VDDH / VSS followpins on met1 in every row; a met2 VDDL rail over the track of
  every VDDL row and of no other; met4 straps for VDDH, VSS and VDDL (VDDL only where the block has VDDL
  rows), the VDDL straps dropped onto the VDDL rails with met2-met4 via stacks. A block of VDDH cells only
  (gcd below) has no VDDL net at all.
- A flow user with a mixed netlist: put the VDDL cells (those whose LEF has PIN VDDL) in an OpenROAD region
  over whole rows (`flow/rows.tcl` `vddl_region` does it for any netlist), give those rows a met2 VDDL rail
  at the track's height (mirrored in flipped rows) and the `lsc_tapl` / `lsc_filll_*` variants, the other
  rows `lsc_tap` / `lsc_fill_*`. A VDDH net that enters a VDDL gate goes through `lsc_invlh_1`; a VDDL net
  may not enter a VDDH gate except through a level-converting flip-flop (`cells.swing_violations`).
- Checks: the DEF of every routed block is read back and every cell must lie in its kind of row, the taps and
  fillers being the variant of their row (`block.row_kind_violations`; a cell moved one row over is caught);
  the abutment arrays above put a VDDL row beside a VDDH row sharing a rail.

Why not one VDDL rail in every row (as before): abutted cells then formed a met2 rail in every row, taking
most of met2's (the vertical layer's) capacity and, with the flipped row's rail near each VDDH rail, closing
met1 and met2 at row boundaries; ORFS's gcd on our cells routed clean only at 25 % utilization. With met2 free
in the VDDH rows it routes at the table's utilization (`reports/routability.md`).

## Routed blocks and routability

Every block is placed and routed by OpenROAD with the one flow above and checked by Magic DRC (full), the
kit's KLayout deck and netgen LVS against the netlist composed from the cells' CDL; its floorplan is a whole
number of rows and sites at its template section's utilization (`block.floorplan_for`).

- `flow/block.v`: every logic and tie row cell, VDDH and VDDL, in VDDH and VDDL rows (`make block`,
  `reports/block.md`, `tests/test_block.py`; OpenSTA with our Liberty).
- gcd's logic (`src/latchshift/routability.py`, `tests/test_routability.py`): ORFS's gcd
  (`$FLOW_HOME/designs/src/gcd/gcd.v`, read at run time, never copied) synthesized by yosys
  (`templates/gcd_synth.ys.j2`) onto our VDDH logic cells (inv, buf, nand2, nor2, ties) with its flip-flops
  cut into ports (Q an input, D an output: the library has no VDDH flip-flop yet); placed and routed at the
  `[gcd]` utilization; gates from `[routability]`: utilization (logic and taps over the core) at least
  `min_utilization_pct`, router violations, Magic and KLayout DRC counts, LVS; OpenSTA with the parasitics
  OpenRCX extracts from the routed layout (the kit platform's rules) at both corners.
- `make routability` writes `reports/routability.md`: per block (gcd, block, configuration array, LUT, LE,
  tile) utilization, areas, VDDL rows, router iterations and violations, wire length, DRC, LVS and OpenROAD
  CPU / wall time; the tile and the 2x2 macro of four tiles (area per LUT4 beside two published sky130
  tiles, DRC, LVS, the checks' CPU time); beside ORFS's own gcd on the kit's hs cells (`src/latchshift/kitflow.py`, ORFS's flow as
  shipped, run in build/), and the goals of `[routability]` met or unmet. `make test` rebuilds every block
  and compares its row of build facts with the report (run times are not compared).
- Unmet goals: `python -m latchshift.unmet` lists every `unmet` row of a report's Goals table; `make test`
  prints the list at its end.

## Configuration array (the tile's configuration memory)

`lsc_cfglatch` is a static latch on VDDH (no clock) written from VDDL: word line WL and bit lines BL /
BLB drive lvt NMOS pass gates; its PMOS row is narrowed to 0.42 um (template `cfg_p_bot`) so that a
VDDL word line overpowers the VDDH pull-up at ss. Q and QN drive the gates of the LUT's and routing's
pass and transmission gates directly (gate loads only; the Liberty allows 10 fF).

One tile needs 57 bits (16 LUT, 1 output mux, 12 connection box, 24 switch box, 4 output drivers;
bit map in `src/latchshift/bitstream.py`), held in an 8 x 8 array: `flow/cfgarray.v` (written by
`python -m latchshift.cfgarray verilog`) has 64 latches, a word-line decoder per row (WL_r = (A == r) &
WE: two lsc_nand2l_1 into lsc_nor2l_1, buffered by lsc_bufl_4) and per column a bit-line driver
(lsc_bufl_4 for BL, lsc_invl_4 for BLB), all on VDDL. OpenROAD places and routes it with the block's
flow; it passes Magic DRC, the KLayout deck and netgen LVS, and on its extracted netlist 16
pseudorandom writes are each followed by a read of all 64 bits, then 100 ns with no write enable and no
clock and a last read: every bit agrees with the Python model (`bitstream.ConfigArray`) at tt and ss,
and no write disturbs another address. A copy with one word line tied to its neighbour fails
(`tests/test_cfgarray.py`, `make cfgarray`, `reports/cfgarray.md`).

Bitstream file, version 1 (`bitstream.load` / `Bitstream.save`): text lines `latchshift-bitstream 1`,
`geometry <rows> <cols>`, then per tile `tile <x> <y>` and one `frame <address> <bits>` per address. A
wrong length, an unknown version, an address out of range or a missing frame is refused with one line.

## LUT4 and logic element (`lut4l`, `le`, issue 6)

`src/latchshift/lut.py` builds the 4-input LUT on VDDL (`lut4l`, Y = INIT[{I3, I2, I1, I0}], INIT bit k on
pin Mk): each VDDH configuration bit enters the VDDL domain through `lsc_invlh_1` (regular NMOS, as its
gate sees the latch's VDDH level; its VDDL PMOS is only shut harder by a VDDH high), so the tree carries
VDDL levels only; a tree of 15 `lsc_tgmux2l` with **I0 at the 8 leaves, I1 at level 2, I2 at level 3
and I3 at the root**; `lsc_invl_2` after level 2 (drive and bit polarity), `lsc_bufl_4` onto Y. **Each
select is made in both polarities by two VDDL inverters in series: SiN = !Ii, SiT = !SiN** (I0, which
drives 8 muxes: two `lsc_invl_4`; I1: two `lsc_invl_2`; I2, I3: two `lsc_invl_1`), so Ii itself sees one
inverter. Routed by OpenROAD, DRC / LVS clean; extracted truth tables of 19 configurations against an
Icarus model at tt and ss (`tests/test_lut.py`); `reports/lut.md` sets it beside a LUT of five
`sky130_fd_sc_hd__mux4_1` on the same bench (ours is slower than the kit LUT on VDDH: sizing is open).

`src/latchshift/le.py` builds the logic element as a routed macro: the LUT4 above (its 16 bits from
lsc_cfglatch Q through lsc_invlh_1), lsc_pgen + lsc_lcff_cpn on the LUT output (a rising-edge flip-flop
on CLK, Q at VDDH) buffered by lsc_buf_2, and the output mux as two lsc_swpass switches into O (regular
NMOS: their EN / ENB come from a 17th latch's Q / QN, VDDH levels). Written through WL0..WL16 with
shared BL / BLB (VDDL levels). Pin supplies: I0..I3, CLK, WL0..WL16, BL, BLB swing to VDDL; **O swings to
VDDL in combinational mode (bit 16 = 0) and to VDDH in registered mode (bit 16 = 1)** (no buffer after
the mux). Routed by lut.build with the [le] template section and the committed library LEF; DRC / LVS
clean; extracted truth tables in both modes against its Verilog model (`python -m latchshift.le cases |
run | check tt|ss | report`, `tests/test_le.py`, `reports/le.md`).

Every gate in the LUT, LE, configuration array and tile sees the swing it is made for: a net driven only
by configuration latches (VDDH) enters only regular-NMOS inputs (cell.toml `pin_supply` VDDH), a net
driven only by VDDL cells only lvt inputs (`cells.swing_violations`; a lvt entry inverter or a lvt TG mux
under latch 16 is caught).

Views (`macro/le/`, `python -m latchshift.le_views lef | verilog | liberty`, `tests/test_le_views.py`):

- `le.v`: the Verilog model the truth-table tests run (y = INIT[{I3, I2, I1, I0}], rising-edge register,
  O = bit 16 ? q : y), power pins under `USE_POWER_PINS`, a specify block (I0..I3 -> O, CLK -> O,
  $setuphold of each input against CLK rising);
- `le.lef`: CLASS BLOCK of the die's size; signal pins exactly where the router placed them on the die
  edge (met3 / met4); VDDH / VDDL / VSS on the PDN's met4 straps; li1..met4 obstructed over the whole die
  except the pins of that layer (met5 is free over the macro). The test checks it equals a fresh one, that
  each pin lies over the GDS label netgen matched as that port, that every drawn shape lies under the
  obstruction or in a pin and that no obstruction touches a pin; OpenROAD reads it;
- `le__<corner>.lib` (tt and ss, both supplies): configuration XOR4; I0..I3 -> O in combinational mode
  (non_unate), CLK -> O in registered mode, 3 x 3 NLDM tables (`lib_slew_points`, `lib_load_points`);
  setup / hold of I0..I3 against CLK rising bisected to 10 ps at one slew (scalar); pin capacitances from
  the charge each source delivers; leakage with every input static. O is related to VDDL (its lower
  swing). WL / BL / BLB are configuration pins (capacitance only). The test re-simulates the arcs off the
  grid on the fresh extracted macro (within 10 %), re-simulates each setup / hold value (passes) and 50 ps
  inside it (fails), and catches a halved table.

## Fabric model and path tool (2x2 macro, issue 7)

`src/latchshift/fabric.py` models the tile and the 2x2 macro of the tile architecture (tracks W/E/S/N 0..3,
disjoint switch box, connection boxes over W0..3 / S0..3, LUT4, rising-edge register, output mux, output
switches O-E<k>; bit map in `bitstream.TILE_FIELDS`):

- `flow/macro2x2_model.v` (committed, written by `python -m latchshift.fabric verilog` from
  `templates/fabric_model.v.j2`; a test checks it equals a regeneration): modules `tile` and `macro2x2`,
  switches as `tranif1` on the configuration bits, the 8 x 8 latches written through A/WE0/BL, the
  configuration feedthroughs (WE0_O = WE1, WE1_O = 0);
- a Python model of the same fabric (`Fabric`: nets joined by closed switches, LUT, register);
- the path tool: `python -m latchshift.fabric path tests/cases/fabric_path_comb.toml --out F.lsbs` (or
  `--from W0_0 --to E1_2 [--tile 0,0] [--input 0] [--registered]`) routes source pin -> LUT (buffer) ->
  destination pin with no shared track between the input and output nets (exhaustive search) and writes
  the bitstream; `sequence F.lsbs` prints the write sequence (`write_sequence`: per slot A, BL per column
  and the WE pins pulsed), `check REQUEST.toml` runs both models on it.

`tests/test_fabric.py`: both committed paths (combinational; registered) deliver a rising and a falling edge
(and the clock edge) in Icarus and in the Python model; each route switch opened, each cb_sel bit of the
used input, the output switch and the reg_out bit flipped, and a write sequence pulsing the wrong WE, break
the path; random configurations agree pin for pin between the two models; bad requests fail in one line.

## Logic tile and 2x2 macro (`make` builds them, `tests/test_tile.py`)

`src/latchshift/tile.py` builds the tile the fabric model describes, as one OpenROAD block
(`lut.build` with the `[tile]` template section): the logic element's logic (LUT4, lsc_pgen,
lsc_lcff_cpn, lsc_buf_2; the output mux as two lsc_swpass), the 8 x 8 configuration array (latchshift.cfgarray's
instances; bit 8r + c is frame r, column c), per LUT input an 8:1 connection box (two lsc_cbmux4l over W0..W3 and
S0..S3, then two lsc_swpass on the third bit; every mux or switch whose select comes from a latch is
regular NMOS, lvt being for VDDL gates only), the disjoint switch box (24 lsc_swpass: Wi, Ei, Si, Ni pairwise) and
four output switches (lsc_swpass O-E<k>), and the configuration feed-throughs (lsc_bufl_2 per line; WE0_O
is WE1 re-driven and WE1_O a tie-low, so a column's bottom tile is written by WE0 and the next by WE1).

- Floorplan for clustered voltage scaling: the core from the cells' area at the table's utilization, an even
  number of rows for the table's aspect (width / height 2: the tile is wide, so nets cross few rows), whole
  sites wide; its VDDL rows interleaved with its VDDH rows in pairs (`vddl_band = "interleaved"`, above):
  the configuration latches (VDDH) sit in the VDDH rows, the LUT, the level-converting flip-flop, the
  latch-driven switches, the decoders and the feed-throughs in the VDDL rows, every VDDL pair beside a VDDH
  pair. The met4 straps every second tap pitch (`strap_pitch`): met4 is the only layer that crosses a VDDL
  pair. The global router's overflow over the VDDL pairs is left to the detailed router
  (`grt_allow_congestion`): its gcells, two rows high, cannot tell a VDDH pair from a VDDL pair.
- Edges: the pins are fixed (`tile.pins`): W<k> / E<k> on met3 at the same height, each south pin and its
  north counterpart on met2 at the same x; the met1 followpins and the met2 VDDL rails run to the west /
  east die edges, the met4 straps to the south / north edges (flow/pdn.tcl with `ls(boundary_pdn)`), so
  abutted tiles join tracks, configuration lines and supplies shape to shape. The core has no margin
  (`core_margin = 0`): the rows run to the die edges, the edge pins lie over the edge rows, and an even row
  count puts a VSS rail on both the bottom and the top edge, so stacked tiles meet VSS rail to VSS rail and
  side-by-side tiles continue each other's rows (at a margin of one row and three sites the tile was 4501
  um2, measured). As a standard cell's rails do, the edge VSS rails (and the VSS straps over them) reach
  half a rail (0.24 um) beyond the tile's south and north edges, where stacked tiles share them; the macro
  LEF's supply pins are clipped to its edges.
- Checks: router violations, Magic DRC (full), the KLayout deck and netgen LVS of the tile alone (its
  extraction for LVS only: nothing simulates the tile's parasitics yet), gated by `[routability]`
  (`min_tile_utilization_pct`, logic and taps over the core; `max_router_violations`; `max_drc_errors`).

`src/latchshift/macro.py` places four tiles by abutment with klayout.db, flattens the tile level (cells stay
instances), replaces the tiles' signal labels by the macro's pins (latchshift.fabric's names: W<y>_<k>,
E<y>_<k>, S<x>_<k>, N<x>_<k>, and per column CLK_<x>, A<b>_<x>, BL<c>_<x>, WE0_<x>, WE1_<x>) and runs
Magic DRC (full), the kit's KLayout deck and netgen LVS against the macro netlist composed
from the cells' CDL (in parallel). `make` (target `tile`, beside the characterisation) builds the tile into
build/tile and the macro into build/macro; `make test` reuses them while their inputs are unchanged
(`tests/test_tile.py`): the gates above for both, the edges meeting, the four-tile macro's DRC and LVS, and a
macro netlist with one west-east seam cut (tile (1, 0)'s W0 on a net of its own) must not match the layout.
`reports/routability.md` holds the tile's row of build facts, the tile and the macro (size, area per LUT4
beside FABulous's LUT4AB and SOFA HD, instances, DRC, LVS, check CPU time) and the goals (tile utilization,
area per LUT4). `make macro-views` writes `macro/macro2x2.lef` (signal pins at the edges, VDDH / VDDL / VSS
on the met4 straps, li1..met4 obstructed); it is not committed yet. The configured paths through the
extracted macro (`python -m latchshift.macro path REQUEST tt|ss`, `macro report`) need the macro's
parasitic extraction, which the build leaves out for now (`macro.design`'s `pex`): that is the 2x2 issue.

## Work in progress

- Level-converting flip-flops (`src/latchshift/lcff.py`, `reports/lcff.md`): `lsc_pgen`, `lsc_lcff_cpn`
  and `lsc_lcff_dcvs` are library cells (every check above, LEF, Liberty, datasheet); `lsc_lcff_ppr` is a
  library cell with every check above, LEF and Verilog, but no Liberty view or datasheet yet (below). The bench runs each
  design from its CDL and from its extracted layout beside the kit's dfxtp_1 (its netlist, and its own
  GDS extracted the same way). The committed `reports/lcff.md` is still the earlier run (schematic rows
  and the extracted CPN-LCFF only): its regeneration with the extracted PPR, DCVS and dfxtp rows
  (`python -m latchshift.lcff_report`, over 30 minutes on 8 cores) has not been run to completion yet; `tests/test_lcff.py` checks Q within the margin of both rails for every
  design at tt and ss (schematic and extracted), X of the CPN-LCFF quiet under constant D, the damaged
  copies (Q_fdbk off N5; D and CKP swapped), device rules (no VDDL net on a VDDH PMOS gate).
- `lsc_lcff_ppr` (the PPR-LCFF, the comparison design): its keeper was resized so that the library's
  level-sensitive step check passes extracted at ss (N8 six fingers, 2.88 um; P8 L = 4.0 um) while the
  extracted pulsed bench still writes 1 at ss with 2 flip-flops per generator (P1 L = 0.6 um); the method
  and the measured levels are in its CDL. It has no Liberty view yet: the library's latch method needs a
  transparent latch (D -> Q arcs and setup / hold searches with the enable held high while D moves), and the
  PPR is not one: X is precharged only while CKPB is high, so with CKP held high a falling D cannot bring
  Q back to 0 (measured on the extracted cell, in its CDL comment). Its Liberty needs an enable complement
  (CKPB = !CKP) in the latch decks and constraint searches in which every write follows a precharge phase.

## Reports

`reports/`: `nwell_bias.md` (nwell at VDDH against VDDL), `compare_kit.md` (our inverters and buffers
beside sky130_fd_sc_hd in one bench), `originality.md`, `block.md`, `cfgarray.md`, `lclayout.md`, `lut.md`,
`lcff.md` (the flip-flop bench), `route_cells.md` (the routing switch's sizing chain, its on-resistance and
levels both ways on the extracted cell, the routing cells' Liberty delays; `python -m latchshift.route_cells`).

Build outputs (GDS, extraction, decks, logs) go to `build/`, which is not committed.
