"""Write reports/lcff.md: the LCFF bench (latchshift.lcff) for every design at every corner, the CPN-LCFF
X-node sizing table, the device counts and the physical state of the laid-out cells. Raw numbers go to
build/lcff/results.json.

Run: .venv/bin/python -m latchshift.lcff_report   (about 25 ngspice runs and the library checks of two
cells; 10 to 20 minutes on 8 cores)
"""
from __future__ import annotations

import json
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

from . import cdl, cells, checks, layout, lcff
from .config import BUILD, ROOT, template

LAID_OUT = ("lsc_pgen", "lsc_lcff_cpn", "lsc_lcff_ppr", "lsc_lcff_dcvs")
EXTRACTED = ("cpn", "ppr", "dcvs", "dfxtp")    # designs benched again from their extracted layouts


def fmt(v, scale=1.0, digits=1, none="-"):
    return none if v is None else f"{v * scale:.{digits}f}"


def worst(r, key):
    vals = [r.get(f"{key}_rise"), r.get(f"{key}_fall")]
    return None if any(v is None for v in vals) else max(vals)


def hold_text(r, pol):
    v = r.get(f"hold_{pol}")
    if v is None:
        return "-"
    # the sweep's earliest D change still held: the hold time is at most this (not resolved further)
    return ("<= " if not r.get(f"hold_{pol}_resolved") else "") + fmt(v, 1e12, 0)


def q_ok(r, corner) -> bool:
    vh = template()["corners"][corner]["vddh"]
    sw = template()["checks"]["vddh_swing"]
    return all((v >= sw * vh) if b else (v <= (1 - sw) * vh) for v, b in zip(r["q_samples"], r["q_expect"]))


def library_checks(cell: str) -> dict:
    """`python -m latchshift check CELL CHECK` for every check of a library cell."""
    base = BUILD / "lcff" / "library_checks" / cell
    shutil.rmtree(base, ignore_errors=True)
    env = dict(os.environ, LATCHSHIFT_BUILD=str(base / "build"))

    def one(chk):
        r = subprocess.run([sys.executable, "-m", "latchshift", "check", cell, chk], capture_output=True,
                           text=True, env=env, cwd=ROOT)
        line = (r.stdout.strip().splitlines() or [r.stderr.strip()])[-1]
        # "cell: check: pass: summary (work folder)" -> the summary alone
        summary = line.split(": ", 3)[-1].rsplit(" (", 1)[0]
        return chk, (r.returncode == 0 and ": pass:" in r.stdout, summary)
    with ThreadPoolExecutor(max_workers=4) as ex:
        return dict(ex.map(one, checks.CHECKS))


def kit_area(name: str) -> float:
    """A kit cell's area from the kit's LEF SIZE (read in place under PDK_ROOT)."""
    import re
    from .config import pdk_root
    lef = pdk_root() / "libs.ref" / "sky130_fd_sc_hd" / "lef" / "sky130_fd_sc_hd.lef"
    m = re.search(rf"MACRO {name}\n.*?SIZE ([0-9.]+) BY ([0-9.]+)", lef.read_text(), re.S)
    if not m:
        raise lcff.LatchshiftError(f"{lef}: no SIZE for {name}")
    return float(m.group(1)) * float(m.group(2))


def area_of(designs: dict) -> dict:
    h = template()["row"]["height"]
    out = {k: (kit_area(d.cell) if d.kit else layout.canvas(cells.get(d.cell)).width * h)
           for k, d in lcff.DESIGNS.items()}
    out["pgen"] = layout.canvas(cells.get(lcff.PGEN)).width * h
    return out


def measure() -> dict:
    """Run every bench and check the report needs; a JSON-able dict (kept in build/lcff/results.json)."""
    corners = list(template()["corners"])
    pex_pg = lcff.pgen_extracted()
    designs = {}
    for k, d in lcff.DESIGNS.items():
        designs[k] = lcff.Design(**{**d.__dict__, "pgen_netlist": pex_pg}) if d.pulsed else d
    for k in EXTRACTED:
        designs[f"{k}_ext"] = lcff.extracted_design(k)
    jobs = [(k, c) for k in designs for c in corners]
    with ThreadPoolExecutor(max_workers=4) as ex:
        bench = dict(zip(jobs, ex.map(lambda j: lcff.bench(designs[j[0]], j[1]), jobs)))
        xnode = dict(zip(corners, ex.map(lcff.xnode_sizing, corners)))
        schem = dict(zip(corners, ex.map(lambda c: lcff.check(lcff.DESIGNS["cpn"], c, pgen="schematic",
                                                              base=BUILD / "lcff" / "schematic_pg"),
                                         corners)))
    return {
        "corners": corners,
        "bench": {f"{k}|{c}": r for (k, c), r in bench.items()},
        "clock_pins": {k: list(d.clock_pins) for k, d in designs.items()},
        "pulsed": {k: d.pulsed for k, d in designs.items()},
        "x_node": {k: bool(d.x_node) for k, d in designs.items()},
        "xnode": xnode,
        "schematic_pg": {c: {"ok": r.ok, "failures": r.failures, "pulse_width": r.measured.get("pulse_width"),
                             "pulse_peak": r.measured.get("pulse_peak")} for c, r in schem.items()},
        "library_checks": {c: library_checks(c) for c in LAID_OUT},
        "width": {c: layout.canvas(cells.get(c)).width for c in LAID_OUT},
        "area": area_of(designs),
        "p1_l": next(x.l for x in cdl.parse(lcff.cell_dir("lsc_lcff_cpn") / "lsc_lcff_cpn.cdl").devices
                     if x.name == "XMP1"),
    }


def main(argv: list[str]) -> int:
    store = BUILD / "lcff" / "results.json"
    if argv == ["--from-json"]:      # re-render the last run's numbers (text changes only)
        data = json.loads(store.read_text())
    elif not argv:
        data = json.loads(json.dumps(measure(), default=str))
        store.parent.mkdir(parents=True, exist_ok=True)
        store.write_text(json.dumps(data, indent=1))
    else:
        print("usage: python -m latchshift.lcff_report [--from-json]", file=sys.stderr)
        return 2
    (ROOT / "reports").mkdir(exist_ok=True)
    (ROOT / "reports" / "lcff.md").write_text(render(data))
    print("wrote reports/lcff.md")
    return 0


def render(data: dict) -> str:
    corners = data["corners"]
    t = template()
    fo = lcff.FANOUT
    keys = list(data["pulsed"])
    results = {(k, c): data["bench"][f"{k}|{c}"] for k in keys for c in corners}
    xnode, libchk = data["xnode"], data["library_checks"]
    level = {"cpn": "schematic flip-flop, extracted pulse generator", "cpn_ext": "extracted flip-flop and "
             "pulse generator", "ppr": "schematic flip-flop, extracted pulse generator",
             "ppr_ext": "extracted flip-flop and pulse generator", "dcvs": "schematic", "dcvs_ext": "extracted",
             "dfxtp": "kit netlist (no parasitics)", "dfxtp_ext": "kit layout, extracted"}
    first, bits = lcff.pseudorandom_bits()
    L = []
    w = L.append
    w("# Level-converting flip-flops: bench, sizing and layout state")
    w("")
    w("Generated by `.venv/bin/python -m latchshift.lcff_report` (bench in `src/latchshift/lcff.py`, layout in "
      "`src/latchshift/layout_seq.py`, decks `templates/lcff_*.j2`); do not edit by hand.")
    w("")
    w("**Level of each number.** `cpn`, `ppr`: the flip-flop from its hand-written CDL (no wiring, no "
      "junction areas), the shared pulse generator `lsc_pgen` from its Magic-extracted layout (parasitic "
      "capacitance). `dcvs`: schematic (CDL). `dfxtp`: the kit's netlist of `sky130_fd_sc_hd__dfxtp_1` "
      "(included from PDK_ROOT), which carries no parasitics either. The `_ext` rows are the comparison: every "
      "flip-flop (and the pulse generator) Magic-extracted with parasitic capacitance from its layout, ours "
      "from the library's layouts, `dfxtp_ext` from the kit's own GDS under PDK_ROOT (read in place, never "
      "copied). Schematic rows are optimistic against layout; the reference paper's Table I is from extracted "
      "0.18 um layouts and is not comparable number for number.")
    w("")
    w("## Set-up")
    w("")
    w(f"- D from an ideal source through `lsc_bufl_1`, CLK through `lsc_bufl_2` (both VDDL, our CDL); "
      f"{lcff.SLEW * 1e12:.0f} ps ramps at the sources; {lcff.CLOAD}F on Q; clock {1e-6 / lcff.PERIOD:.0f} MHz.")
    w(f"- D: {lcff.NBITS}-cycle pseudorandom sequence (16-bit LFSR window with exactly {lcff.TOGGLES} changes, "
      f"activity {100 * lcff.TOGGLES / lcff.NBITS:.2f} %): start {first}, bits {''.join(map(str, bits))}; "
      f"D changes at the falling clock edge; {lcff.WARMUP} warm-up edges first.")
    fo_ppr = lcff.DESIGNS["ppr"].fanout or fo
    w(f"- Pulsed designs (CPN, PPR): one `lsc_pgen` and its clock buffer per {fo} CPN-LCFF or per {fo_ppr} "
      f"PPR-LCFF (the PPR loads the generator more: CKP on its two clocked stacks, CKPB on its precharge "
      f"device; extracted, with 4 on one generator its pulse no longer writes Q at ss); the bench "
      f"builds the whole group (the other flip-flops are the pulse generator's real load) and charges "
      f"each flip-flop 1/fan-out of the pulse generator's and its clock buffer's energy. Non-pulsed designs "
      "(DCVS, dfxtp) have their own clock buffer each, charged in full.")
    w("- dfxtp_1 runs on VDDH with D and CLK from the VDDL buffers (a VDDL clock on its VDDH PMOS gates).")
    w("- Energies: integrals of each metered supply (flip-flop VDDH, flip-flop VDDL, D buffer, clock buffer, "
      "pulse generator) over the 16 measured cycles, divided by 16; power = energy per cycle x 250 MHz; "
      "PDP = power x minimum D-to-Q.")
    w("- Timing references: D at the flip-flop's D pin, CLK at the clock buffer output (for pulsed designs the "
      "pulse generator's input, so its delay is inside clk-to-Q), Q, all at half their swing. Setup sweep: D "
      f"edge from {lcff.SWEEP_SETUP[-1] * 1e12:.0f} ps before to {-lcff.SWEEP_SETUP[0] * 1e12:.0f} ps after "
      f"the clock edge; hold sweep: D flips back {lcff.SWEEP_HOLD[0] * 1e12:.0f} .. "
      f"{lcff.SWEEP_HOLD[-1] * 1e12:.0f} ps after it; steps of "
      f"{(lcff.SWEEP_SETUP[1] - lcff.SWEEP_SETUP[0]) * 1e12:.0f} ps (the resolution of setup and hold).")
    w(f"  - clk-to-Q: D settled {lcff.SWEEP_SETUP[-1] * 1e12:.0f} ps before the edge. Setup: the latest D "
      f"(negative = after the clock edge) still captured with clk-to-Q at most {100 * (lcff.PUSHOUT - 1):.0f} % "
      "above that. Hold: the earliest change of D after the edge that still leaves the captured value on Q "
      "('<=' when even the earliest point of the sweep held). Minimum D-to-Q: the smallest D-to-Q over the "
      "captured points of the setup sweep. Columns with one number give the worse of the two data polarities. "
      "A capture counts when Q is within the library's 5 % margin of its rail 0.3 ns after the next falling "
      "clock edge.")
    w("- Static current: D and CLK held at VDDL high for > 60 ns, current drawn from the flip-flop's VDDH.")
    w("- Clock-pin capacitance: the flip-flop alone, its clock pin(s) on ideal sources; charge on the rising "
      "edge / VDDL, mean of three edges, D held low (D held high in brackets).")
    w("")
    for c in corners:
        cn = t["corners"][c]
        w(f"## Corner {c} ({cn['model']}, {cn['temp']} C, VDDH {cn['vddh']} V, VDDL {cn['vddl']} V)")
        w("")
        w("| design | level | Q follows D (16 cycles) | all, D=0 (fJ/cycle) | all, D=1 (fJ/cycle) | "
          "all, pseudorandom D (fJ/cycle) | of which flip-flop | D buffer | clock share | "
          "power (uW) | min D-to-Q (ps) | PDP (fJ) |")
        w("|---|---|---|---|---|---|---|---|---|---|---|---|")
        for k in keys:
            r = results[(k, c)]
            dq = worst(r, "dq")
            e = r["random"]
            pw = e["total"] / lcff.PERIOD
            w(f"| {k} | {level[k]} | {'yes' if q_ok(r, c) else 'NO'} | {fmt(r['d0']['total'], 1e15, 2)} | "
              f"{fmt(r['d1']['total'], 1e15, 2)} | {fmt(e['total'], 1e15, 2)} | {fmt(e['ff'], 1e15, 2)} | "
              f"{fmt(e['d_driver'], 1e15, 2)} | {fmt(e['clock'], 1e15, 2)} | {fmt(pw, 1e6, 2)} | "
              f"{fmt(dq, 1e12, 0)} | {fmt(None if dq is None else pw * dq, 1e15, 2)} |")
        w("")
        w("'all' = flip-flop + D buffer + clock share (clock buffer, and its share of the pulse generator for the pulsed "
          "designs); the clock energy per cycle with D constant is the D=0 / D=1 column.")
        w("")
        w("| design | flip-flop only, D=0 / D=1 (fJ/cycle) | clk-to-Q r/f (ps) | setup r/f (ps) | hold r/f (ps) | "
          "static VDDH current (nA) | clock-pin C (fF) |")
        w("|---|---|---|---|---|---|---|")
        for k in keys:
            r = results[(k, c)]
            cp = ", ".join(f"{p} {fmt(r[f'cpin_{p}_c0'], 1e15, 2)} ({fmt(r[f'cpin_{p}_c1'], 1e15, 2)})"
                           for p in data["clock_pins"][k])
            w(f"| {k} | {fmt(r['d0']['ff'], 1e15, 2)} / {fmt(r['d1']['ff'], 1e15, 2)} | "
              f"{fmt(r.get('cq_rise'), 1e12, 0)} / {fmt(r.get('cq_fall'), 1e12, 0)} | "
              f"{fmt(r.get('setup_rise'), 1e12, 0)} / {fmt(r.get('setup_fall'), 1e12, 0)} | "
              f"{hold_text(r, 'rise')} / {hold_text(r, 'fall')} | {fmt(r['static_vddh'], 1e9, 2)} | {cp} |")
        w("")
        for k in keys:
            if data["pulsed"][k]:
                r = results[(k, c)]
                fo = r["fanout"]
                w(f"- {k}: pulse generator {fmt(r['random']['pgen'] * fo, 1e15, 1)} fJ/cycle for {fo} "
                  f"flip-flops ({fmt(r['random']['pgen'], 1e15, 2)} fJ each), its clock buffer "
                  f"{fmt(r['random']['clk_buffer'] * fo, 1e15, 1)} fJ/cycle ({fmt(r['random']['clk_buffer'], 1e15, 2)}"
                  f" fJ each); CKP pulse {fmt(r['pulse_width'], 1e12, 0)} ps wide at VDDL/2, peak "
                  f"{fmt(r['pulse_peak'], 1, 3)} V, {fmt(r['pulse_delay'], 1e12, 0)} ps after CLK.")
        for k in keys:
            if data["x_node"][k]:
                r = results[(k, c)]
                w(f"- {k}: node X over the 16 cycles with D held high: lowest {fmt(r['x_min_o'], 1, 3)} V, "
                  f"{r['x_toggles_o']} dips below {100 * (1 - lcff.X_TOGGLE_FRAC):.0f} % of VDDH; with the "
                  f"pseudorandom D: {r['x_toggles_r']} dips.")
        sp = data["schematic_pg"][c]
        w(f"- The pulse generator from its CDL instead (schematic): CKP pulse "
          f"{fmt(sp['pulse_width'], 1e12, 0)} ps wide, peak {fmt(sp['pulse_peak'], 1, 3)} V; "
          f"the schematic CPN-LCFF behind it {'passes' if sp['ok'] else 'FAILS'} the functional check"
          + ("" if sp["ok"] else f" ({sp['failures'][0]}; {len(sp['failures'])} failures)") + ". The extracted "
          "generator's parasitics widen the pulse; the generator is sized on its extracted view.")
        w("")
    w("## Transistor counts")
    w("")
    w(f"Clocked: gate on a clock pin or on a node an inverter of a clock node drives. Every device of the pulse "
      f"generator switches each cycle; per flip-flop it adds 1/fan-out of them (CPN 1/{lcff.FANOUT}, "
      f"PPR 1/{lcff.DESIGNS['ppr'].fanout or lcff.FANOUT}).")
    w("")
    w("| design | transistors | clocked | total W (um) | with its share of the pulse generator: transistors / "
      "clocked | area (um^2) | with its share of the pulse generator (um^2) |")
    w("|---|---|---|---|---|---|---|")
    for k in lcff.DESIGNS:
        r = results[(k, corners[0])]
        extra, area, area_pg = "-", data["area"].get(k), "-"
        if data["pulsed"][k]:
            p = r["pgen_transistors"]
            fo = r["fanout"]
            extra = f"{r['transistors'] + p / fo:.1f} / {r['clocked'] + p / fo:.1f}"
            area_pg = f"{area + data['area']['pgen'] / fo:.2f}"
        w(f"| {k} | {r['transistors']} | {r['clocked']} | {r['width_um']:.2f} | {extra} | {area:.2f} | {area_pg} |")
    w("")
    w(f"Areas: ours from the cell width x the {t['row']['height']} um row; dfxtp_1 from the kit's LEF SIZE "
      "(sky130_fd_sc_hd, 2.72 um row).")
    w("")
    w("## CPN-LCFF against the PPR-LCFF (extracted, compared with the reference's gains, not required)")
    w("")
    w("| corner | power, pseudorandom D: CPN / PPR (uW) | CPN saving | min D-to-Q: CPN / PPR (ps) | CPN gain |")
    w("|---|---|---|---|---|")
    for c in corners:
        a, b = results.get(("cpn_ext", c)), results.get(("ppr_ext", c))
        if not a or not b:
            continue
        pa, pb = a["random"]["total"] / lcff.PERIOD, b["random"]["total"] / lcff.PERIOD
        da, db = worst(a, "dq"), worst(b, "dq")
        gain = "-" if da is None or db is None else f"{100 * (db - da) / db:.1f} %"
        w(f"| {c} | {fmt(pa, 1e6, 2)} / {fmt(pb, 1e6, 2)} | {100 * (pb - pa) / pb:.1f} % | "
          f"{fmt(da, 1e12, 0)} / {fmt(db, 1e12, 0)} | {gain} |")
    w("")
    w("The reference reports 8 % lower power and 15.6 % lower D-to-Q delay for its CPN-LCFF against its "
      "PPR-LCFF (0.18 um); a positive number above is a gain of the same sign.")
    w("")
    w("## Sizing of the CPN-LCFF")
    w("")
    w("Method, in this order:")
    w("")
    w("1. Noise margin on X against contention with P1. With D and CKP high and Q_fdbk high, X is a pseudo-NMOS "
      "node: the N1-N3-N5 stack against the always-on P1. X must come within the library's output margin "
      f"({100 * (1 - t['checks']['vddh_swing']):.0f} % of VDDH, `[checks] vddh_swing`) of ground at both "
      "corners, so that P2 is fully on; with D low X must stay at VDDH (only P1 and leakage act). P1's length "
      "is the shortest of the table below that meets this at both corners: a longer P1 lowers X and the "
      "contention current but slows the return of X after the pulse (which must be complete well before the "
      "next edge, or P2 fights the Q pull-down); the layout widens the X stack's section to fit it.")
    w("2. The Q pull-down (N2-N4 stacks, lvt, one 0.48 um template finger each) against the weak keeper "
      "pull-up P7, and the keeper pull-down N7 against P2, judged by Q settling within the 5 % margin before "
      "D next changes (half a period after the edge) at ss. Chosen in design-time runs that this script does "
      "not repeat: with two stacks Q fell through the keeper in about 1.7 ns at ss (schematic, directed 1-to-0 "
      "test), three take about 1.3 ns; with P7 at L = 0.8 um the extracted cell left Q at 1.538 V (limit "
      "1.539 V) at the ss sample, at L = 0.6 um it passes; N7 at L = 0.15 um held the rising Q near 1.55 V "
      "until Q_fdbk fell, at L = 0.4 um it does not.")
    w("3. The pulse generator: its driver so that the pulse reaches (nearly) VDDL with 8 flip-flops on it, the "
      "delay chain's length so that the extracted pulse is wide enough at ss; both within 18 sites, so that "
      "three abutted copies stay within the latch-up distance of the row's taps.")
    w("4. Power-delay product: the tables above give energy, D-to-Q and PDP of the result.")
    w("")
    w(f"X branch alone (P1, N1, N3, N5 from the CDL with P2 as load; {lcff.XNODE_PULSE * 1e9:.0f} ns CKP pulse, "
      "Q_fdbk high), for P1 lengths:")
    w("")
    w("| corner | P1 L (um) | X low, D high (V) | X low / VDDH | X, D low (V) | P1 contention current (uA) | "
      "X back to 90 % VDDH after the pulse (ps) |")
    w("|---|---|---|---|---|---|---|")
    for c in corners:
        vh = t["corners"][c]["vddh"]
        for r in xnode[c]:
            mark = " (chosen)" if abs(r["p1_l"] - data["p1_l"]) < 1e-9 else ""
            w(f"| {c} | {r['p1_l']}{mark} | {r['x_low']:.3f} | {100 * r['x_low'] / vh:.1f} % | {r['x_high']:.3f} | "
              f"{r['i_contention'] * 1e6:.1f} | {fmt(r['restore'], 1e12, 0)} |")
    w("")
    w("## Layout state")
    w("")
    w("Laid out by `src/latchshift/layout_seq.py` (pulse generator, CPN-LCFF), `layout_ppr.py` and "
      "`layout_dcvs.py` (cell.toml `kind = \"custom\"`, `generator = ...`). Below: the library's own checks "
      "(`python -m latchshift check CELL CHECK`, the same as `make test` runs for every cell).")
    w("")
    w("| cell | check | result |")
    w("|---|---|---|")
    for c in LAID_OUT:
        for k in checks.CHECKS:
            w(f"| {c} | {k} | {'pass' if libchk[c][k][0] else 'FAIL'}: {libchk[c][k][1]} |")
    w("")
    w(f"- Width: " + ", ".join(f"`{c}` {data['width'][c]:.2f} um" for c in LAID_OUT) + ". The "
      "CPN-LCFF uses met2 inside the cell for two internal nets (DB at the top, CKP at the bottom of the "
      "row), besides the VDDL track.")
    w("")
    w("## Designs")
    w("")
    w("- `lsc_lcff_cpn`: P1 weak always-on PMOS to VDDH on X; X-N1(D)-N3(CKP)-N5(Q_fdbk)-VSS; P2 (gate X, two "
      "fingers) pulls Q up; three parallel Q-N2(DB)-N4(CKP)-VSS stacks pull Q down; I1 = VDDL inverter D->DB; "
      "I4 = Q->Q_fdbk (also the forward half of the keeper); the inverter Q_fdbk->Q (long-channel P7) closes "
      "the keeper. When Q is 1, Q_fdbk = 0 turns N5 off: X stays quiet while D stays 1.")
    w("- `lsc_pgen`: VDDL; three-inverter delay chain, NAND2(CLK, delayed !CLK) = CKPB (two NMOS stacks), "
      "five-finger driver inverter = CKP.")
    w("- `lsc_lcff_ppr`: X precharged by an lvt NMOS from VDDH gated by CKPB (to VDDL - Vth), completed to "
      "VDDH by the keeper P1 whose gate XB comes from a skewed inverter (lvt NMOS: it reads the VDDL - Vth "
      "level); X-N2(D)-N3(CKP)-VSS evaluates each pulse; same output stage as the first CPN-LCFF draft (one "
      "wide pull-down stack). X discharges every cycle D is 1 (the dips above).")
    w("- `lsc_lcff_dcvs`: master (clocked-inverter latch and clock inverter) on VDDL; slave = VDDH cross-coupled "
      "inverters written through lvt NMOS (gates M / MB) over a shared lvt CLK foot; Q = inverter of SB. No "
      "VDDL-swing net reaches the gate of a VDDH-powered PMOS (checked in tests/test_lcff.py); the master's "
      "PMOS are VDDL-powered, as in the reference's SLLS.")
    w("")
    return "\n".join(L) + "\n"


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
