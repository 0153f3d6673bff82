"""The logic element macro `le`: the VDDL LUT4 of latchshift.lut, a CPN level-converting flip-flop and
a registered / combinational output mux, with its 17 configuration latches.

    python -m latchshift.le cases            # writes tests/cases/le_configs.txt (the test configurations)
    python -m latchshift.le run              # netlist, OpenROAD, Magic / KLayout DRC, extraction, LVS
                                             # into build/le/ (reused while its inputs are unchanged)
    python -m latchshift.le check tt|ss      # every configuration of tests/cases/le_configs.txt on the
                                             # extracted macro, both modes, against the Verilog model
    python -m latchshift.le report           # reports/le.md: delays, energy, area (measured)

Structure (pins I0..I3, CLK, WL0..WL16, BL, BLB, O; supplies VDDH, VDDL, VSS):

- the LUT4 exactly as latchshift.lut builds it (lut.instances()): y = INIT[{I3, I2, I1, I0}] on VDDL,
  its configuration pins M0..M15 driven by the Q outputs of configuration latches 0..15;
- lsc_pgen (CLK, VDDL) makes the pulse CKP after each rising CLK edge; lsc_lcff_cpn latches y (VDDL)
  during the pulse and delivers the registered q at VDDH: a rising-edge flip-flop on CLK; a VDDH
  buffer (lsc_buf_2) after it: the CPN latch's pseudo-NMOS output rises slowly under the mux and the
  output load (at ss, without it, O reached only 1.13 V of 1.62 V 1.25 ns after the clock edge);
- the output mux: two lsc_swpass routing switches into O, one from y (combinational, VDDL), one from the
  buffered q (registered, VDDH), their EN / ENB straight from QN / Q and Q / QN of configuration latch 16
  (full VDDH swing on the transmission-gate gates, so that a VDDH level passes fully and the off gate
  stays off against it; regular NMOS, as these gates see VDDH levels). No buffer after the mux:
  **O swings to VDDL in combinational mode (bit 16 = 0) and to VDDH in registered mode (bit 16 = 1)**
  (a VDDH buffer would lift the combinational output to VDDH too; the transmission gate drives the
  template's test load, see reports/le.md for the delay it costs);
- 17 lsc_cfglatch: latch k is written by pulsing WLk with BL = bit, BLB = !bit (VDDL levels; BL, BLB
  shared by all latches).

The macro is placed and routed by lut.build (templates/flow.tcl.j2 with the [le] section of the
template, the block's PDN), merged into GDS by KLayout, checked by Magic DRC, the kit's KLayout deck and
netgen LVS against a reference composed from the cells' CDL.
"""
from __future__ import annotations

import json
import os
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import cells, lut
from .config import BUILD, ROOT, LatchshiftError, model_lib, template, tool
from .tools import render, run

TOP = "le"
LATCH = "lsc_cfglatch"
PGEN = "lsc_pgen"
FF = "lsc_lcff_cpn"
SWITCH = "lsc_swpass"                 # the output mux: two switches (regular NMOS, VDDH selects)
OMUX_NAME = "uomux"
QBUF = "lsc_buf_2"                    # VDDH buffer between the flip-flop and the mux
NCFG = lut.NBITS + 1                   # 16 LUT bits and the output-mux bit
RBIT = lut.NBITS                       # bit 16: 1 = registered
CASES = ROOT / "tests" / "cases" / "le_configs.txt"
REPORT = ROOT / "reports" / "le.md"
WORK = BUILD / "le"
SELECTS = lut.SELECTS
WORD_LINES = [f"WL{k}" for k in range(NCFG)]
INPUTS = SELECTS + ["CLK"] + WORD_LINES + ["BL", "BLB"]
OUTPUTS = ["O"]


def say(msg: str) -> None:
    print(f"[le] {msg}", flush=True)


def settings() -> dict:
    return template()["le"]


# ----- netlist -------------------------------------------------------------------------------------
def instances() -> list[tuple[str, str, dict]]:
    """(cell, instance, {pin: net}) of the LE: the LUT's instances (its Y renamed y), the latches, the
    pulse generator, the flip-flop and the output mux."""
    out = []
    for c, name, conns in lut.instances():
        out.append((c, f"lut_{name}", {p: ("y" if n == "Y" else n) for p, n in conns.items()}))
    for k in range(NCFG):
        q, qn = (f"M{k}", f"qn{k}") if k < lut.NBITS else ("rsel", "rseln")
        out.append((LATCH, f"ucfg{k}", {"WL": f"WL{k}", "BL": "BL", "BLB": "BLB", "Q": q, "QN": qn}))
    out.append((PGEN, "upgen", {"CLK": "CLK", "CKP": "ckp", "CKPB": "ckpb"}))
    out.append((FF, "uff", {"D": "y", "CKP": "ckp", "Q": "q"}))
    out.append((QBUF, "uqbuf", {"A": "q", "Y": "qb"}))
    # the output mux as two switches: their gates see latch 16's VDDH levels, so regular NMOS (lvt is for
    # VDDL gates only); switch 0 passes y (combinational), switch 1 the buffered flip-flop output
    out.append((SWITCH, f"{OMUX_NAME}0", {"A": "y", "B": "O", "EN": "rseln", "ENB": "rsel"}))
    out.append((SWITCH, f"{OMUX_NAME}1", {"A": "qb", "B": "O", "EN": "rsel", "ENB": "rseln"}))
    return out


def ports() -> list[str]:
    return INPUTS + OUTPUTS


def design() -> dict:
    """The macro as lut.build / lut.ensure_built take it."""
    src = Path(__file__).parent
    return {"top": TOP, "instances": instances(), "inputs": INPUTS, "outputs": OUTPUTS, "settings": settings(),
            "title": "logic element (LUT4, CPN flip-flop, output mux, configuration latches), written by "
                     "latchshift.le", "sources": [src / "le.py"]}


def ensure_built(out: Path | None = None) -> dict:
    return lut.ensure_built(Path(out) if out else WORK, design())


def built(out: Path | None = None) -> dict:
    d = Path(out) if out else WORK
    p = d / "result.json"
    if not p.is_file():
        raise LatchshiftError(f"{p}: no LE build (run: python -m latchshift.le run)")
    return json.loads(p.read_text())


# ----- configurations ------------------------------------------------------------------------------
def configs() -> list[tuple[str, int]]:
    """The LUT's configurations (lut.configs(): AND4, OR4, XOR4, majority, constants, a mux, the
    pseudorandom INIT words); each is run in both modes (bit 16 = 0, then 1)."""
    return lut.configs()


def write_cases(path: Path = CASES) -> Path:
    lines = ["# LE test configurations, written by `python -m latchshift.le cases` (do not edit):",
             "# name lut_init (hex); O = INIT[{I3, I2, I1, I0}], combinational (bit 16 = 0) and registered (bit 16 = 1)"]
    lines += [f"{n} {w:04x}" for n, w in configs()]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def read_cases(path: Path = CASES) -> list[tuple[str, int]]:
    if not path.is_file():
        raise LatchshiftError(f"{path}: no LE configurations (run: python -m latchshift.le cases)")
    return lut.read_cases(path)


# ----- the step sequence: one list of events for ngspice and for Icarus ------------------------------
def write_events(k: int, bit: int, t0: float) -> list[tuple[float, str, int]]:
    """Configuration bit k written in the slot starting at t0 (ns): the bit lines set at t0, WLk pulsed."""
    s = settings()
    return [(t0, "BL", bit), (t0, "BLB", 1 - bit), (t0 + s["wl_start_ns"], f"WL{k}", 1),
            (t0 + s["wl_end_ns"], f"WL{k}", 0)]


def steps(word: int) -> tuple[list[tuple[float, str, int]], list[tuple[float, str, str]]]:
    """Events (time ns, signal, 0/1) and samples (time ns, name, mode 'c' or 'r') of one run: write the
    17 bits (bit 16 = 0), every code of lut.codes() in combinational mode (O read before the next code),
    write bit 16 = 1, every code again in registered mode: CLK rises after each code, O read before the
    rise (the previous code's value, from the second code on) and before the next code."""
    s = settings()
    W, P = s["write_ns"], s["period_ns"]
    ev: list[tuple[float, str, int]] = [(0.0, x, 0) for x in INPUTS if x != "BLB"] + [(0.0, "BLB", 1)]
    smp: list[tuple[float, str, str]] = []
    t = 1.0

    def write(k, bit, t0):
        ev.extend(write_events(k, bit, t0))
    for k in range(NCFG):
        write(k, (word >> k & 1) if k < lut.NBITS else 0, t)
        t += W
    seq = lut.codes()
    for n, code in enumerate(seq):
        ev.extend((t, f"I{i}", code >> i & 1) for i in range(4))
        smp.append((t + P - s["sample_ns"], f"c{n}", "c"))
        t += P
    write(RBIT, 1, t)
    t += W
    for n, code in enumerate(seq):
        ev.extend((t, f"I{i}", code >> i & 1) for i in range(4))
        if n:
            smp.append((t + s["clk_rise_ns"] - s["sample_ns"], f"p{n}", "r"))
        ev.extend([(t + s["clk_rise_ns"], "CLK", 1), (t + s["clk_fall_ns"], "CLK", 0)])
        smp.append((t + P - s["sample_ns"], f"r{n}", "r"))
        t += P
    return sorted(ev, key=lambda e: e[0]), smp


def tstop(word: int = 0) -> float:
    return round(max(e[0] for e in steps(word)[0]) + settings()["period_ns"], 6)


def model_verilog(dest: Path) -> Path:
    """The LE's Verilog model (module le, with its specify block): the committed view macro/le/le.v
    (latchshift.le_views) is this text."""
    return render("le_model.v.j2", dest, top=TOP, ncfg=NCFG)


def model_table(words: list[int], d: Path) -> list[list[int]]:
    """O of the LE's Verilog model (Icarus) at each sample of steps(word), per configuration word."""
    d = Path(d).resolve()
    d.mkdir(parents=True, exist_ok=True)
    model = model_verilog(d / f"{TOP}.v")
    runs = []
    for w in words:
        ev, smp = steps(w)
        allv = sorted([(t, 0, f"{x} = 1'b{v};") for t, x, v in ev]
                      + [(t, 1, f'$display("ROW @C {i} %b", O);') for i, (t, _, _) in enumerate(smp)],
                      key=lambda e: (e[0], e[1]))
        out, prev = [], 0.0
        for t, _, what in allv:
            out.append((f"{t - prev:.4f}", what))
            prev = t
        out.append((f"{tstop(w) - prev:.4f}", ";"))
        runs.append(out)
    tb = render("le_tb.v.j2", d / "le_tb.v", dut=TOP, ncfg=NCFG, runs=runs)
    what = f"{TOP}: verilog model"
    run(["iverilog", "-o", str(d / "tb.vvp"), str(tb), str(model)], d, d / "iverilog.log", what)
    text = run(["vvp", "-n", str(d / "tb.vvp")], d, d / "vvp.log", what)
    rows: dict[int, list[int]] = {}
    for line in text.splitlines():
        m = re.fullmatch(r"ROW (\d+) (\d+) (\S+)", line.strip())
        if m:
            if m.group(3) not in ("0", "1"):
                raise LatchshiftError(f"{what}: gives '{line}' (not 0/1) ({d / 'vvp.log'})")
            rows.setdefault(int(m.group(1)), []).append(int(m.group(3)))
    table = [rows.get(i, []) for i in range(len(words))]
    if any(len(r) != len(steps(w)[1]) for r, w in zip(table, words)):
        raise LatchshiftError(f"{what}: incomplete output ({d / 'vvp.log'})")
    return table


# ----- ngspice on the extracted macro --------------------------------------------------------------
def port_nets(netlist: Path, reverse_selects: bool = False) -> list[str]:
    got = lut.subckt_ports(netlist, TOP)
    want = set(ports()) | {"VDDH", "VDDL", "VSS"}
    if set(got) != want:
        raise LatchshiftError(f"{netlist}: ports {sorted(got)}, expected {sorted(want)}")
    swap = {f"I{i}": f"I{3 - i}" for i in range(4)} if reverse_selects else {}
    return [swap.get(p, p) for p in got]


def pwl(ev: list[tuple], sig: str, high: float, slew: float | None = None) -> str:
    """sig's PWL source from time-ordered events (t ns, signal, 0/1[, ramp ns]): each change ramps over the
    event's own ramp, else over slew (s)."""
    pts, prev = [], None
    for t, x, v, *ramp in ev:
        if x != sig:
            continue
        level = high if v else 0.0
        if prev is None:
            pts.append(f"0 {level}")
        elif level != prev:
            end = (t + ramp[0]) * 1e-9 if ramp else t * 1e-9 + slew
            pts += [f"{t * 1e-9:.6g} {prev}", f"{end:.6g} {level}"]
        prev = level
    return " ".join(pts)


def truth_run(name: str, word: int, corner: str, netlist: Path, d: Path, expected: list[int],
              reverse_selects: bool = False, step_ps: float | None = None) -> dict:
    """One transient of steps(word) on the extracted macro; O at each sample against expected: within
    vddl_swing of 0 / VDDL in combinational mode, within vddh_swing of 0 / VDDH in registered mode. step_ps: the
    largest step (default the table's tstep_ps; tests compare it with tstep_ref_ps)."""
    t, s = template(), settings()
    cn = t["corners"][corner]
    ev, smp = steps(word)
    slew = s["slew_ps"] * 1e-12
    sources = [(x, pwl(ev, x, cn["vddl"], slew)) for x in INPUTS]
    d.mkdir(parents=True, exist_ok=True)
    deck = render("le_truth.spice.j2", d / f"{name}_{corner}.spice", title=f"{TOP} {name} {corner}",
                  modellib=model_lib(cn["model"]), model=cn["model"], netlist=netlist, temp=cn["temp"], vddh=cn["vddh"],
                  vddl=cn["vddl"], sources=sources, load=f"{s['load_ff']}f", top=TOP,
                  ports=port_nets(netlist, reverse_selects), step=f"{step_ps or s['tstep_ps']}p",
                  tstop=f"{tstop(word) * 1e-9:.6g}", samples=[(n, f"{at * 1e-9:.6g}") for at, n, _ in smp])
    log = run(["ngspice", "-b", str(deck)], d, d / f"{name}_{corner}.log", f"{TOP}: {name} {corner}")
    from .simulate import measures
    m = measures(log)
    out = {"name": name, "word": word, "corner": corner, "vddl": cn["vddl"], "vddh": cn["vddh"]}
    wrong = []
    for mode, rail, sw in (("c", cn["vddl"], t["checks"]["vddl_swing"]), ("r", cn["vddh"], t["checks"]["vddh_swing"])):
        hi, lo = [], []
        for (at, key, md), e in zip(smp, expected):
            if md != mode:
                continue
            if key not in m:
                raise LatchshiftError(f"{TOP}: {name} {corner}: no measurement {key} ({d / f'{name}_{corner}.log'})")
            v = m[key]
            (hi if e else lo).append(v)
            if not (v >= sw * rail if e else v <= (1 - sw) * rail):
                wrong.append(f"{key} at {at:.2f} ns: O={v:.3f} V, want {e} ({'VDDL' if mode == 'c' else 'VDDH'})")
        out[f"{mode}_high_min"] = min(hi) if hi else None
        out[f"{mode}_low_max"] = max(lo) if lo else None
    out["wrong"], out["ok"] = wrong, not wrong
    out["samples"] = {key: m[key] for _, key, _ in smp}
    return out


def check(corner: str, out: Path | None = None, reverse_selects: bool = False, cases: Path = CASES,
          jobs: int | None = None, names: list[str] | None = None) -> list[dict]:
    """Configurations of cases (those in names, if given) on the extracted macro at corner, both modes,
    against the Verilog model. The work folder is per corner (and per configuration when names are given,
    so that checks of different configurations may run side by side)."""
    if corner not in template()["corners"]:
        raise LatchshiftError(f"unknown corner '{corner}' (known: {', '.join(template()['corners'])})")
    for x in ("ngspice", "iverilog", "vvp"):
        tool(x)
    res = built(out)
    netlist = Path(res["pex_netlist"])
    if not netlist.is_file():
        raise LatchshiftError(f"{netlist}: extracted LE netlist missing (run: python -m latchshift.le run)")
    cfgs = read_cases(cases)
    if names is not None:
        cfgs = [c for c in cfgs if c[0] in names]
    d = (Path(out) if out else WORK) / (f"check_{corner}" + ("_reversed" if reverse_selects else "")
                                         + ("_" + "_".join(sorted(names)) if names else ""))
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    table = model_table([w for _, w in cfgs], d / "model")
    with ThreadPoolExecutor(jobs or os.cpu_count() or 1) as ex:
        futs = [ex.submit(truth_run, n, w, corner, netlist, d, table[i], reverse_selects)
                for i, (n, w) in enumerate(cfgs)]
        return [f.result() for f in futs]


# ----- bench: delays and energy per evaluation -----------------------------------------------------
BENCH_WORD = lut.BENCH_WORD          # XOR4: every select edge flips O


def bench_steps() -> tuple[list, list, list, list, float]:
    """Events, delay measurements, energy windows and samples (ns) of the bench: XOR4 written with
    bit 16 = 0; each select raised and lowered in turn (others low), a bench period per edge; bit 16
    written to 1; three clock cycles: I0 raised then CLK (O rises), I0 lowered then CLK (O falls),
    CLK alone (O stays low)."""
    s = settings()
    W, B = s["write_ns"], s["bench_period_ns"]
    ev = [(0.0, x, 0) for x in INPUTS if x != "BLB"] + [(0.0, "BLB", 1)]
    delays, windows, samples = [], [], []
    t = 1.0

    def write(k, bit, t0):
        ev.extend(write_events(k, bit, t0))
    for k in range(NCFG):
        write(k, (BENCH_WORD >> k & 1) if k < lut.NBITS else 0, t)
        t += W
    t += B
    for i, sel in enumerate(SELECTS):
        ev += [(t, sel, 1), (t + B, sel, 0)]
        delays += [(f"c{i}r", sel, "vddl", "RISE", t - B / 4, "vddl", "RISE"),
                   (f"c{i}f", sel, "vddl", "FALL", t + B - B / 4, "vddl", "FALL")]
        windows.append((f"ec{i}", t - B / 8, t + 2 * B - B / 8))
        samples += [(f"c{i}h", t + B - B / 8, 1, "vddl"), (f"c{i}l", t + 2 * B - B / 8, 0, "vddl")]
        t += 2 * B
    write(RBIT, 1, t)
    t += W + B
    for n, (d, edge) in enumerate(((1, "RISE"), (0, "FALL"), (None, None))):
        if d is not None:
            ev.append((t, "I0", d))
        ev += [(t + B / 2, "CLK", 1), (t + 3 * B / 4, "CLK", 0)]
        if edge:
            delays.append((f"r{'rf'[n]}", "CLK", "vddl", "RISE", t + B / 4, "vddh", edge))
        windows.append((f"er{n}", t - B / 8, t + B - B / 8))
        samples.append((f"r{n}", t + B - B / 8, [1, 0, 0][n], "vddh"))
        t += B
    return sorted(ev, key=lambda e: e[0]), delays, windows, samples, t + B / 2


def bench_run(corner: str, netlist: Path, d: Path) -> dict:
    t, s = template(), settings()
    cn = t["corners"][corner]
    ev, delays, windows, samples, stop = bench_steps()
    slew = s["slew_ps"] * 1e-12
    ns = lambda v: f"{v * 1e-9:.6g}"
    deck = render("le_bench.spice.j2", d / f"bench_{corner}.spice", title=f"{TOP} bench", corner=corner,
                  modellib=model_lib(cn["model"]), model=cn["model"], netlist=netlist, temp=cn["temp"], vddh=cn["vddh"],
                  vddl=cn["vddl"], sources=[(x, pwl(ev, x, cn["vddl"], slew)) for x in INPUTS],
                  load=f"{s['load_ff']}f", top=TOP, ports=port_nets(netlist), selects=SELECTS,
                  step=f"{s['bench_tstep_ps']}p", tstop=ns(stop),
                  delays=[(n, sig, cn[tv] / 2, e, ns(td), cn[ov] / 2, oe) for n, sig, tv, e, td, ov, oe in delays],
                  windows=[(n, ns(a), ns(b)) for n, a, b in windows],
                  samples=[(n, ns(at)) for n, at, _, _ in samples])
    log = run(["ngspice", "-b", str(deck)], d, d / f"bench_{corner}.log", f"{TOP}: bench {corner}")
    from .simulate import measures
    m = measures(log)

    def get(k):
        if k not in m:
            raise LatchshiftError(f"{TOP}: bench {corner}: no {k} ({d / f'bench_{corner}.log'})")
        return m[k]
    for n, _, want, rail in samples:    # the bench measures an LE that works
        v, r = get(n), cn[rail]
        sw = t["checks"]["vddl_swing" if rail == "vddl" else "vddh_swing"]
        if not (v >= sw * r if want else v <= (1 - sw) * r):
            raise LatchshiftError(f"{TOP}: bench {corner}: O = {v:.3f} V at {n}, want {want}")
    energy = lambda w: -(get(f"{w}_qh") * cn["vddh"] + get(f"{w}_ql") * cn["vddl"])
    out = {"corner": corner, "vddl": cn["vddl"], "vddh": cn["vddh"]}
    for i in range(4):
        out[f"c{i}r"], out[f"c{i}f"] = get(f"c{i}r"), get(f"c{i}f")
        out[f"ec{i}"] = energy(f"ec{i}") / 2        # one rise and one fall of O: half per evaluation
    out["rr"], out["rf"] = get("rr"), get("rf")
    out["er_toggle"] = (energy("er0") + energy("er1")) / 2   # D changed, clock edge, O toggles
    out["er_idle"] = energy("er2")                            # clock edge, D and O unchanged
    return out


def write_report(out: Path | None = None, dest: Path = REPORT) -> str:
    res = ensure_built(out)
    d = (Path(out) if out else WORK) / "bench"
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    netlist = Path(res["pex_netlist"])
    with ThreadPoolExecutor(len(template()["corners"])) as ex:
        runs = list(ex.map(lambda c: bench_run(c, netlist, d), list(template()["corners"])))
    t, s = template(), settings()
    H = t["row"]["height"]
    from . import layout
    by = res["facts"]["by_master"]
    cell_area = sum(layout.canvas(cells.get(m)).width * H * n for m, n in by.items()
                    if cells.get(m).kind not in ("tap", "fill"))
    core = sum(n * step * H for _, _, _, n, step in res["facts"]["rows"])
    die = res["facts"]["die_um"]
    ps = lambda v: f"{v * 1e12:.0f}"
    counts: dict[str, int] = {}
    for c, _, _ in instances():
        counts[c] = counts.get(c, 0) + 1
    lines = [
        "# Logic element (LUT4 on VDDL, CPN level-converting flip-flop, output mux)",
        "",
        "Written by `python -m latchshift.le report` (it builds the macro first if its inputs changed); every",
        "number is measured by ngspice on the Magic-extracted routed macro (parasitic capacitance), bench",
        "templates/le_bench.spice.j2; none is edited.",
        "",
        "Structure: the LUT4 of latchshift.lut (its M0..M15 from configuration latches 0..15 through",
        "lsc_invlh_1); lsc_pgen on CLK and lsc_lcff_cpn on the LUT output (rising-edge flip-flop, VDDL in,",
        "VDDH out), then lsc_buf_2 (VDDH); the output mux as two lsc_swpass into O, one from the LUT output,",
        "one from the buffered flip-flop output, EN / ENB from Q / QN of configuration latch 16 (VDDH swing,",
        "regular NMOS).",
        "No buffer after the mux: **O swings to VDDL in combinational mode (bit 16 = 0) and to VDDH in",
        "registered mode (bit 16 = 1)**. Configuration written through WL0..WL16 with shared BL / BLB.",
        "",
        f"Bench: configuration XOR4 (INIT = {BENCH_WORD:04x}), written through the word and bit lines. "
        f"Combinational mode: each select raised and lowered in turn (others low), {s['bench_period_ns']:g} ns "
        f"per edge; delay select 50 % (VDDL) -> O 50 % (VDDL). Registered mode: I0 raised, CLK rises, I0 "
        f"lowered, CLK rises, then a clock edge with no data change; delay CLK 50 % (VDDL) -> O 50 % (VDDH). "
        f"Ramps {s['slew_ps']} ps, O load {s['load_ff']} fF. Energy: drawn from VDDH and VDDL (the input, "
        "clock and bit-line sources excluded); combinational: over one rise and one fall of the select, halved; "
        "registered: per clock cycle in which D and O toggle (mean of the rising and falling cycle), and per "
        "clock cycle with D and O unchanged.",
        "",
        "| corner | I0 rise / fall ps | I1 rise / fall ps | I2 rise / fall ps | I3 rise / fall ps | CLK -> O rise / fall ps "
        "| comb. energy per evaluation fJ, I0 / I1 / I2 / I3 | reg. energy per cycle fJ, O toggles / O steady |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for r in runs:
        lines.append(f"| {r['corner']} | " + " | ".join(f"{ps(r[f'c{i}r'])} / {ps(r[f'c{i}f'])}" for i in range(4))
                     + f" | {ps(r['rr'])} / {ps(r['rf'])} | "
                     + " / ".join(f"{r[f'ec{i}'] * 1e15:.1f}" for i in range(4))
                     + f" | {r['er_toggle'] * 1e15:.1f} / {r['er_idle'] * 1e15:.1f} |")
    lines += ["", "Area and build:", "",
              f"- {sum(counts.values())} cells ({', '.join(f'{c} x{n}' for c, n in sorted(counts.items()))}), "
              f"{cell_area:.1f} um2 of cell area; placed by OpenROAD in a core of {core:.1f} um2 with taps and "
              f"fill (target utilization {s['utilization']} %); die {die[0]:.2f} x {die[1]:.2f} um "
              f"({die[0] * die[1]:.1f} um2) with its pin margin;",
              f"- detailed-router violations {res['router_violations']}, Magic DRC (full) "
              f"{res['drc_magic']['count']} errors, KLayout sky130A_mr.drc {res['drc_klayout']['count']} errors, "
              f"netgen LVS against the cells' CDL: {res['lvs']['verdict']} (build {res['times_s']['total']} s);",
              ""]
    text = "\n".join(lines)
    dest.parent.mkdir(parents=True, exist_ok=True)
    dest.write_text(text)
    return text


# ----- command line --------------------------------------------------------------------------------
def main(argv: list[str]) -> int:
    usage = "usage: python -m latchshift.le cases | run | check tt|ss | report"
    try:
        if argv == ["cases"]:
            print(f"wrote {write_cases()}")
        elif argv == ["run"]:
            r = ensure_built()
            say(f"{'pass' if r['ok'] else 'FAIL'}: router violations {r['router_violations']}, Magic DRC "
                f"{r['drc_magic']['count']}, KLayout DRC {r['drc_klayout']['count']}, LVS: {r['lvs']['verdict']} "
                f"({r['times_s']['total']} s)")
            return 0 if r["ok"] else 1
        elif len(argv) == 2 and argv[0] == "check":
            results = check(argv[1])
            for r in results:
                say(f"{r['name']} {r['word']:04x} {r['corner']}: {'pass' if r['ok'] else 'FAIL'}: comb low max "
                    f"{r['c_low_max']}, high min {r['c_high_min']} of {r['vddl']} V; reg low max {r['r_low_max']}, "
                    f"high min {r['r_high_min']} of {r['vddh']} V" + (f"; {r['wrong'][:3]}" if r['wrong'] else ""))
            return 0 if all(r["ok"] for r in results) else 1
        elif argv == ["report"]:
            print(write_report())
        else:
            print(usage, file=sys.stderr)
            return 2
    except LatchshiftError as e:
        print(f"latchshift: error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
