# lclayout route for single-supply cells (issue 2 item 3)

lclayout 0.0.18 (klayout 0.29.12 in the venv) draws the transistors and the li1/poly routing; a
post-processing step puts the result in our row frame. No production route was switched: every cell's
`cell.toml` still says `route = "gdstk"`. These are measurements of 2026-12-16 on the 8-core machine.

## How it is built

- `src/latchshift/lclayout_tech.py` **generates** the lclayout tech file from `tech/template.toml`
  (`python -m latchshift.lclayout_tech [OUT]`, default `build/lclayout/tech.py`). No tech file is committed.
  lclayout `metal1` = li1 (the routing and pin layer), `via1` = mcon, `metal2` = met1; all three contact
  layers = licon1. Values taken from the template: row height, diffusion rows (`transistor_offset_y = n_bot`),
  gate length, li1 rail width, poly-contact rows `pc_low`/`pc_high` and one row midway between them (all in
  the template's npc band), spacings and enclosures. Derived values:
  - gate pitch 0.56 = licon + 2 licon_diff_enc + diff_space, rounded up to 0.01. lclayout makes each
    transistor's diffusion pitch + 0.29 wide, so at 0.48 a diffusion break is only 0.19 apart (difftap.3).
  - gate end cap 0.155 = min_l/2 + poly_diff_space + one grid step (see lclayout bug 1 below). The
    template's gate_ext is 0.13, so this is longer than the minimum, which is legal.
  - four kit rules that the template does not hold are kept in `RULES_NOT_IN_TEMPLATE`: licon_gate_space
    0.055, m1_width 0.14, m1_space 0.14, mcon_space 0.19. If the template ever gets those keys, its values
    are used instead.
- `src/latchshift/lclayout_route.py`:
  - **run** (slow, not deterministic): writes the cell's CDL through `cdl.lclayout_netlist`. VDDH is
    renamed VDD, because lclayout accepts only `vcc/vdd/vpwr` as a supply name and `0/gnd/vss/vgnd` as a
    ground name (`lccommon.net_util`); bodies and unused ports are dropped. It then runs lclayout with a
    timeout, 3 tries per cell run in parallel. Each try is checked, and the smallest clean one is written
    to `cells/<cell>/<cell>.lclayout.json`. That file holds lclayout's rectangles in nm under our layer
    names (1.1–2.4 kB), the pin labels with the names mapped back, the transistor placement, and a digest
    of the tech file it was made with.
  - **canvas** (deterministic, reads only that JSON and the template): centres the shapes in a width
    padded to whole sites, then draws `layout.Builder.frame()` (the same code the gdstk route uses):
    prBoundary, areaid.standardc, nwell, nsdm/psdm split, VPB/VNB pin labels, li1 and met1 rails with one
    mcon per site, and the VDDL met2 pin track. It also draws the template's npc band. It fills poly and
    li1 notches narrower than the spacing rule, one polygon at a time, and lengthens li1 at any licon
    that lacks the 0.08 one-direction enclosure. Pins are rectangular li1 shapes with the kit's pin and
    label purposes. lclayout's net-name texts on drawing layers are dropped; they appear in the tie cells'
    output on 65/20, 66/20, 66/44 and 67/20.
  - **check_canvas** measures every addition against the other nets and raises an error on any failure:
    - spacing on li1, met1, licon, mcon and poly;
    - each li1 island carries at most one net (rail or pin);
    - nothing except the nwell lies outside the cell;
    - nsdm/psdm enclose each diffusion by implant_diff_enc;
    - npc encloses each poly licon and holds no diffusion licon;
    - nwell enclosure of pdiff and spacing to ndiff.
  - A stored result made with a different tech file is refused and must be re-run.

## Results

Checks are the ones `make test` uses, run on contexts assembled like `assemble.py` with the lclayout cell
in place of the gdstk one. `taps` is the cell between two `lsc_tap`. `array` is two rows with the cell
abutted to itself, to its mirror and to `lsc_invl_1`, `lsc_tiehi` and `lsc_inv_1`. The DRC decks are
Magic `drc(full)` and the kit's `sky130A_mr.drc` (feol, beol, offgrid). LVS is Magic extraction followed
by netgen against the cell's hand-written CDL.

| cell | lclayout time, one run alone | time per try, 3 tries x 6 cells in parallel | tries clean | Magic DRC taps / array | KLayout DRC taps / array | LVS | width lclayout (gdstk) | area vs gdstk |
|---|---|---|---|---|---|---|---|---|
| lsc_inv_1 | 2.3 s | 8.5–9.6 s | 3/3 | 0 / 0 | 0 / 0 | Circuits match uniquely | 1.44 (1.44) um | same |
| lsc_inv_2 | 1.9 s | 7.7–8.4 s | 1/3 | 0 / 0 | 0 / 0 | Circuits match uniquely | 1.92 (1.92) um | same |
| lsc_inv_4 | 3.5 s | 11.9–17.1 s | 1/3 | 0 / 0 | 0 / 0 | Circuits match uniquely | 2.88 (2.88) um | same |
| lsc_tiehi | 1.6 s | 3.1–4.5 s | 3/3 | 0 / 0 | 0 / 0 | Circuits match uniquely | 1.44 (1.44) um | same |
| lsc_tielo | 1.4 s | 3.6–4.7 s | 3/3 | 0 / 0 | 0 / 0 | Circuits match uniquely | 1.44 (1.44) um | same |
| lsc_buf_1 | 17.2 s, **fails** | 56.7–62.4 s, **fails** | 0/3 | – | – | – | – (1.92) | – |

In the table:

- **Time per try** is lclayout alone, measured while the other tries and their DRC runs shared the
  8 cores.
- **Widths**: all cells are 3.33 um tall. lclayout's own widths (1.12, 1.68, 2.80, 1.12, 1.12 um) are
  padded to whole 0.48 um sites.
- **Rejected tries**: the inv_2 and inv_4 tries that were not clean were stopped by `check_canvas`. In
  each, lclayout had put two licons 0.11 um apart in the 1.775 row (licon.2 needs 0.17).

**Clean: lsc_inv_1, lsc_inv_2, lsc_inv_4, lsc_tiehi, lsc_tielo.** Their JSON results are in `cells/`.
They take no less area than the gdstk versions and no more. Not checked here: the simulation (`sim_tt`,
`sim_ss`) of the lclayout versions, and whether their pins lie on our li1 tracks. The lclayout contact
columns are on a 0.28 um grid, centred in the padded width, so they are not on the template's 0.48 um
li1 x-tracks.

**lsc_buf_1 is not routed.** lclayout's PathFinder router fails after 1000 iterations on its single
placement (`X A VDD | VDD X Y`). On a 0.28 um column grid the li1 wires need 0.34 um pitch, so
neighbouring columns always conflict. I tried and measured these variants, each on the CLI: poly cost
1/4/8, via cost 10/50, orientation-change penalty 100, two extra rows in the npc band, a 0.14 um column
grid, li1 contact enclosure 0 (with the post-processing lengthening), and the Steiner signal router.
All fail. With the 0.14 um grid and enclosure 0, a hand analysis finds a legal solution (A's contact at
x = 0.70, X crossing at the 1.205 row), but the router oscillates: X keeps crossing A's gate in poly.
lsc_buf_2/4 were not tried. To get them, lclayout would need a different GraphRouter plug-in (the API
takes one) or the gdstk route stays.

## lclayout behaviour found (source read in `.venv/lib/python3.11/site-packages/lclayout`)

1. **Router deadlock.** A gate's routing terminal sits at the end of its poly cap. The router counts a
   diffusion contact as a poly obstacle of poly_diff_space + licon/2 + licon_diff_enc around the contact
   centre, and it records that conflict on the contact only (`router.py` conflict table). Touching
   counts as a conflict. With the template's 0.13 cap, the terminal sat 0.275 from the nearest contact
   row, and every cell failed routing after 1000 iterations. A 0.155 cap fixed it.
2. **Border spacing breaks the rails.** Spacing to the cell's side borders keeps li1 and poly off the
   cell edges (without it lclayout routed li1 at x = -0.085). But `remove_illegal_routing_edges` also
   draws a keep-out ring half the layer's largest spacing outside the bounding box. For the border layer
   that ring sat 42 nm below the VSS rail and removed every rail node, so VSS/VDD "routed" through the
   pin's virtual node. A meaningless border-to-pwell spacing of one row height moves the ring out of
   reach. pwell is no routing layer.
3. Confirmed from the source: same-layer pre-drawn shapes such as the rails are not routing obstacles.
   The nearest routing rows are the contact rows, 0.445 from the rail centres; our li1 rails are 0.17
   wide.
4. Results vary from run to run for the same input: 1 of 3 tries clean for inv_2 and for inv_4.
5. Net-name texts are left on drawing layers (tie cells). The min-area SMT cleaner runs ("Fixed shapes
   are excluded from spacing rules"); its output is covered by the checks.
6. Well taps are never placed. The tech sets the well enclosure of a tap to one row height, and the
   rows get their taps from `lsc_tap`.
7. Not re-tested from the earlier trial: the klayout 0.30 notch-filler crash (the notch filler is off,
   and post-processing fills notches instead), the LEF SIZE (no lclayout LEF is used), and choosing the
   channel type from the model name (nmos/pmos are used).

## Commands

```
.venv/bin/python -m latchshift.lclayout_route run lsc_inv_1 lsc_inv_2 lsc_inv_4 lsc_buf_1 lsc_tiehi lsc_tielo --tries 3
    # 97 s wall; writes build/lclayout/summary.json, commits the JSON of clean cells
.venv/bin/python -m latchshift.lclayout_route gds lsc_inv_1 build/lclayout/lsc_inv_1.gds   # from the JSON
.venv/bin/python -m pytest -n 8 -q tests/test_lclayout.py     # 32 passed in 34.5 s
```
