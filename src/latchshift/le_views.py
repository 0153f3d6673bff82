"""Views of the logic element macro (latchshift.le): its LEF abstract, its Liberty from ngspice on the
extracted macro, its Verilog model with a specify block. All three are committed under macro/le/.

    python -m latchshift.le_views lef         # macro/le/le.lef from the LE build (DEF and GDS)
    python -m latchshift.le_views verilog     # macro/le/le.v (templates/le_model.v.j2)
    python -m latchshift.le_views liberty     # macro/le/le__<corner>.lib (ngspice, several minutes)

LEF: the die as the macro's size; each signal pin exactly as the router placed it on the die edge (DEF
PINS); VDDH / VDDL / VSS on every met4 strap of the macro's PDN; an obstruction on li1 .. met4 over the
whole die except the pin shapes of that layer (the macro's own wiring lies anywhere inside; met5 is free).

Liberty (one file per corner, both supplies): configuration XOR4 written through WL / BL / BLB, so that
every input edge moves O. Combinational mode (bit 16 = 0): I0..I3 -> O (non_unate: the sense depends on
the configuration; cell_rise / cell_fall are O's edges in the XOR4 configuration, other inputs low).
Registered mode (bit 16 = 1): CLK -> O rising_edge, I0..I3 setup / hold against CLK rising, bisected
on the extracted macro (pass: O ends at the captured / kept value within the VDDH swing). Pin capacitance
from the charge each input source delivers over its rising edge. Leakage: the supplies' mean power with
every input static (registered mode, O low). Delays at 50 % of each pin's own swing: inputs 0..VDDL; O
0..VDDL in combinational and 0..VDDH in registered mode (declared related to VDDL, its lower swing). WL0..16,
BL, BLB are configuration pins (capacitance only: written before operation, static while it runs).
"""
from __future__ import annotations

import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import le, liberty
from .config import ROOT, LatchshiftError, model_lib, template
from .tools import render, run

FOLDER = ROOT / "macro" / "le"
LEF_PATH = FOLDER / "le.lef"
VERILOG_PATH = FOLDER / "le.v"
TOP = le.TOP
SUPPLIES = ("VDDH", "VDDL", "VSS")
OBS_LAYERS = ("li1", "met1", "met2", "met3", "met4")
BENCH_WORD = le.BENCH_WORD           # XOR4: every input edge moves O


def say(msg: str) -> None:
    print(f"[le_views] {msg}", flush=True)


def lib_path(corner: str, folder: Path = FOLDER) -> Path:
    return Path(folder) / f"{TOP}__{liberty.corner_tag(corner)}.lib"


# ----- Verilog -------------------------------------------------------------------------------------
def verilog_text() -> str:
    """The committed model: le_model.v.j2 as the truth-table tests run it, module named le."""
    import tempfile
    with tempfile.TemporaryDirectory() as d:
        return le.model_verilog(Path(d) / f"{TOP}.v").read_text()


# ----- LEF -----------------------------------------------------------------------------------------
def def_geometry(def_path: Path) -> dict:
    """Die (um), signal pins {name: (layer, rect, direction)} and supply straps {net: [(layer, rect)]}
    from the LE's DEF."""
    text = Path(def_path).read_text()
    dbu = int(re.search(r"UNITS DISTANCE MICRONS (\d+)", text).group(1))
    die = [int(v) / dbu for v in re.search(r"DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)", text).groups()]
    pins_sec = re.search(r"^PINS \d+ ;(.*?)^END PINS", text, re.S | re.M)
    if not pins_sec:
        raise LatchshiftError(f"{def_path}: no PINS section")
    pins = {}
    for chunk in re.split(r"^\s*- ", pins_sec.group(1), flags=re.M)[1:]:
        name = chunk.split()[0]
        if name in SUPPLIES:
            continue
        m = re.search(r"\+ LAYER (\S+) \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \).*?\+ (?:PLACED|FIXED) "
                      r"\( (-?\d+) (-?\d+) \) (\S+)", chunk, re.S)
        dirm = re.search(r"\+ DIRECTION (\S+)", chunk)
        if not m or not dirm:
            raise LatchshiftError(f"{def_path}: pin {name} has no placed shape")
        layer, x0, y0, x1, y1, px, py, orient = m.groups()
        if orient != "N":
            raise LatchshiftError(f"{def_path}: pin {name} placed {orient} (only N is read)")
        r = [(int(a) + int(b)) / dbu for a, b in ((x0, px), (y0, py), (x1, px), (y1, py))]
        pins[name] = (layer, tuple(round(v, 4) for v in r), dirm.group(1))
    straps: dict[str, list] = {n: [] for n in SUPPLIES}
    sn = re.search(r"^SPECIALNETS \d+ ;(.*?)^END SPECIALNETS", text, re.S | re.M)
    for net in re.split(r"^\s*- ", sn.group(1) if sn else "", flags=re.M)[1:]:
        name = net.split()[0]
        if name not in straps:
            continue
        for w, x0, y0, x1, y1 in re.findall(r"met4 (\d+) \+ SHAPE STRIPE \( (\d+) (\d+) \) \( (\d+|\*) (\d+|\*) \)",
                                            net):
            w, x0, y0 = int(w) / dbu, int(x0) / dbu, int(y0) / dbu
            x1 = x0 if x1 == "*" else int(x1) / dbu
            y1 = y0 if y1 == "*" else int(y1) / dbu
            if x0 != x1:
                raise LatchshiftError(f"{def_path}: {name} met4 stripe is not vertical")
            straps[name].append(("met4", (round(x0 - w / 2, 4), round(min(y0, y1), 4), round(x0 + w / 2, 4),
                                          round(max(y0, y1), 4))))
    empty = [n for n, r in straps.items() if not r]
    if empty:
        raise LatchshiftError(f"{def_path}: no met4 strap for {empty}")
    return {"die": die, "pins": pins, "straps": straps}


def obstruction(die: list, holes: list[tuple]) -> list[tuple]:
    """Rectangles covering the die minus holes (x0, y0, x1, y1), by klayout.db's region arithmetic."""
    import klayout.db as kdb
    g = 1000
    box = lambda r: kdb.Box(*(round(v * g) for v in r))
    reg = kdb.Region(box(die))
    for h in holes:
        reg -= kdb.Region(box(h))
    out = []
    for poly in reg.merged().decompose_trapezoids_to_region().each():
        b = poly.bbox()
        if poly.area() != b.area():
            raise LatchshiftError("le LEF: an obstruction piece is not a rectangle")
        out.append(tuple(v / g for v in (b.left, b.bottom, b.right, b.top)))
    return sorted(out)


def lef_text(res: dict | None = None) -> str:
    res = res or le.built()
    geo = def_geometry(Path(res["gds"]).with_suffix(".def"))
    x0, y0, x1, y1 = geo["die"]
    f = lambda v: f"{v:.3f}".rstrip("0").rstrip(".")
    rect = lambda r: "RECT " + " ".join(f(v) for v in (r[0] - x0, r[1] - y0, r[2] - x0, r[3] - y0)) + " ;"
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"# {TOP}: latchshift logic element macro, written by latchshift.le_views from its build; do not edit",
             "", f"MACRO {TOP}", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", f"  SIZE {f(x1 - x0)} BY {f(y1 - y0)} ;",
             "  SYMMETRY X Y ;"]
    for name in le.ports():
        if name not in geo["pins"]:
            raise LatchshiftError(f"{TOP}: port {name} has no pin in the DEF")
        layer, r, direction = geo["pins"][name]
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", "    USE SIGNAL ;", "    PORT",
                  f"      LAYER {layer} ;", f"        {rect(r)}", "    END", f"  END {name}"]
    for name in SUPPLIES:
        lines += [f"  PIN {name}", "    DIRECTION INOUT ;", f"    USE {'GROUND' if name == 'VSS' else 'POWER'} ;",
                  "    PORT", "      LAYER met4 ;"] + [f"        {rect(r)}" for _, r in sorted(geo["straps"][name])] + \
                 ["    END", f"  END {name}"]
    lines.append("  OBS")
    for layer in OBS_LAYERS:
        holes = [r for (ly, r, _) in geo["pins"].values() if ly == layer]
        holes += [r for s in geo["straps"].values() for ly, r in s if ly == layer]
        lines.append(f"    LAYER {layer} ;")
        lines += [f"      {rect(r)}" for r in obstruction(geo["die"], holes)]
    lines += ["  END", f"END {TOP}", "", "END LIBRARY", ""]
    return "\n".join(lines)


# ----- Liberty: events, decks, measurements ---------------------------------------------------------
def lib_settings() -> dict:
    s, c = le.settings(), template()["characterisation"]
    return {"slews": [c["slew_index"][k] for k in s["lib_slew_points"]],
            "loads": [c["load_index"][k] for k in s["lib_load_points"]],
            "P": s["lib_cycle_ns"], "lo": c["slew_lower_pct"] / 100, "hi": c["slew_upper_pct"] / 100,
            "dp": c["delay_pct"] / 100, "slew0": c["datasheet_slew"]}


class Wave:
    """Input events (t ns, pin, 0/1, 20-80 % slew ns) and .meas lines of one transient."""

    def __init__(self, corner: str):
        self.cn = template()["corners"][corner]
        self.ls = lib_settings()
        self.ev: list[tuple[float, str, int, float]] = []
        self.meas: list[str] = []
        self.samples: dict[str, tuple[int, str]] = {}   # name -> (expected 0/1, rail 'vddl' / 'vddh')
        self.t = 1.0
        for pin in le.INPUTS:       # every input starts low, BLB high (a complementary pair)
            self.set(0.0, pin, int(pin == "BLB"))

    def full(self, slew: float) -> float:
        """Ramp duration (ns) of a linear input whose lower..upper threshold time is slew."""
        return slew / (self.ls["hi"] - self.ls["lo"])

    def set(self, t: float, pin: str, v: int, slew: float | None = None):
        """An input change at t (ns) with its lower..upper threshold slew (ns; default: the LE's slew_ps)."""
        self.ev.append((t, pin, v, self.full(le.settings()["slew_ps"] / 1000 if slew is None else slew)))

    def write(self, word: int, bits):
        for k in bits:
            for t, x, v in le.write_events(k, word >> k & 1, self.t):
                self.set(t, x, v)
            self.t += le.settings()["write_ns"]

    def delay(self, name, pin, edge, t0, out_rail, out_edge):
        vl, vo, dp = self.cn["vddl"], self.cn[out_rail], self.ls["dp"]
        self.meas.append(f"{name} TRIG v({pin}) VAL={vl * dp:.6g} {edge}=1 TD={t0 * 1e-9:.6g} "
                         f"TARG v(O) VAL={vo * dp:.6g} {out_edge}=1 TD={t0 * 1e-9:.6g}")

    def transition(self, name, t0, rail, edge):
        v, lo, hi = self.cn[rail], self.ls["lo"], self.ls["hi"]
        a, b = (lo, hi) if edge == "RISE" else (hi, lo)
        self.meas.append(f"{name} TRIG v(O) VAL={v * a:.6g} {edge}=1 TD={t0 * 1e-9:.6g} "
                         f"TARG v(O) VAL={v * b:.6g} {edge}=1 TD={t0 * 1e-9:.6g}")

    def charge(self, name, pin, t0, t1):
        self.meas.append(f"{name} INTEG i(V{pin}) FROM={t0 * 1e-9:.6g} TO={t1 * 1e-9:.6g}")

    def sample(self, name, t, want, rail):
        self.meas.append(f"{name} FIND v(O) AT={t * 1e-9:.6g}")
        self.samples[name] = (want, rail)

    def sources(self) -> list[tuple[str, str]]:
        ev = sorted(self.ev, key=lambda e: e[0])
        return [(pin, le.pwl(ev, pin, self.cn["vddl"])) for pin in le.INPUTS]


def transient(w: Wave, corner: str, load_pf: float, netlist: Path, d: Path, name: str) -> dict:
    cn = w.cn
    d = Path(d).resolve()
    d.mkdir(parents=True, exist_ok=True)
    deck = render("le_lib.spice.j2", d / f"{name}.spice", title=f"{TOP} {name}", corner=corner,
                  modellib=model_lib(cn["model"]), model=cn["model"], netlist=netlist, temp=cn["temp"], vddh=cn["vddh"],
                  vddl=cn["vddl"], sources=w.sources(), load=f"{load_pf * 1e3:.6g}f", top=TOP,
                  ports=le.port_nets(Path(netlist)), step=f"{le.settings()['lib_tstep_ps']}p",
                  tstop=f"{(w.t + 1.0) * 1e-9:.6g}", measures=w.meas)
    log = run(["ngspice", "-b", str(deck)], d, d / f"{name}.log", f"{TOP}: {name}", err_log=d / f"{name}.err")
    from .simulate import measures
    m = measures(log)
    for line in w.meas:
        k = line.split()[0].lower()
        if k not in m:
            raise LatchshiftError(f"{TOP}: {name}: no measurement {k} ({d / f'{name}.log'})")
    return m


def sample_ok(m: dict, w: Wave, name: str) -> bool:
    want, rail = w.samples[name]
    v, r = m[name.lower()], w.cn[rail]
    sw = template()["checks"]["vddl_swing" if rail == "vddl" else "vddh_swing"]
    return v >= sw * r if want else v <= (1 - sw) * r


def grid_wave(corner: str, slews: list[float]) -> Wave:
    """One transient of the grid at one load: XOR4 written (bit 16 = 0); per input and slew a rising and
    a falling edge (others low: O follows the input); bit 16 = 1; per CLK slew two cycles of 2 P (I0 raised,
    CLK rises: O rises; I0 lowered, CLK rises: O falls); then a quiet cycle for the leakage. Input
    capacitance: the charge over each pin's first rising edge (I0..I3 and CLK at the first slew, the
    configuration pins in their write slots)."""
    w = Wave(corner)
    P, s = w.ls["P"], le.settings()
    for k in range(le.NCFG):          # configuration pins: their rising edges during the write
        t0 = w.t + k * s["write_ns"]
        w.charge(f"q_wl{k}", f"WL{k}", t0 + s["wl_start_ns"] - 0.05, t0 + (s["wl_start_ns"] + s["wl_end_ns"]) / 2)
    bits = [BENCH_WORD >> k & 1 for k in range(le.NCFG - 1)] + [0]
    first = {"BL": bits.index(1), "BLB": [k for k in range(1, len(bits)) if bits[k] == 0 and bits[k - 1] == 1][0]}
    for pin, k in first.items():      # BL / BLB rising with every word line low
        t0 = w.t + k * s["write_ns"]
        w.charge(f"q_{pin.lower()}", pin, t0 - 0.05, t0 + s["wl_start_ns"] - 0.05)
    w.write(BENCH_WORD, range(le.NCFG))                    # bit 16 of the XOR4 word is 0: combinational
    w.t += P
    for i in range(4):
        pin = f"I{i}"
        for j, sl in enumerate(slews):
            for edge, v in (("RISE", 1), ("FALL", 0)):
                t0 = w.t
                w.set(t0, pin, v, sl)
                w.delay(f"d_c{i}_{j}_{edge[0].lower()}", pin, edge, t0 - 0.01, "vddl", edge)
                w.transition(f"tr_c{i}_{j}_{edge[0].lower()}", t0 - 0.01, "vddl", edge)
                if j == 0 and v:
                    w.charge(f"q_i{i}", pin, t0 - 0.05, t0 + P / 2)
                w.sample(f"s_c{i}_{j}_{edge[0].lower()}", t0 + P - 0.25, v, "vddl")
                w.t += P
    w.write(1 << le.RBIT, [le.RBIT])                        # registered mode: cycles of 2 P (the LUT
    w.t += P                                                # settles, then O rises slowly under 60 fF)
    for j, sl in enumerate(slews):
        for edge, v in (("RISE", 1), ("FALL", 0)):
            t0 = w.t
            w.set(t0, "I0", v)
            w.set(t0 + P, "CLK", 1, sl)
            w.set(t0 + 3 * P / 2, "CLK", 0, sl)
            w.delay(f"d_r_{j}_{edge[0].lower()}", "CLK", "RISE", t0 + P - 0.01, "vddh", edge)
            w.transition(f"tr_r_{j}_{edge[0].lower()}", t0 + P - 0.01, "vddh", edge)
            if j == 0 and v:
                w.charge("q_clk", "CLK", t0 + P - 0.05, t0 + 5 * P / 4)
            w.sample(f"s_r_{j}_{edge[0].lower()}", t0 + 2 * P - 0.25, v, "vddh")
            w.t += 2 * P
    w.meas.append(f"p_vh AVG i(VH) FROM={(w.t + P / 2) * 1e-9:.6g} TO={(w.t + P) * 1e-9:.6g}")
    w.meas.append(f"p_vl AVG i(VL) FROM={(w.t + P / 2) * 1e-9:.6g} TO={(w.t + P) * 1e-9:.6g}")
    w.t += P
    return w


def grid_point(corner: str, load: float, netlist: Path, d: Path, slews: list[float] | None = None) -> dict:
    """Delays and transitions (ns) at each slew for one load, pin capacitances (pF), leakage (nW)."""
    ls = lib_settings()
    slews = ls["slews"] if slews is None else slews
    w = grid_wave(corner, slews)
    name = f"grid_{corner}_{load * 1e3:.4g}f"
    m = transient(w, corner, load, netlist, d, name)
    bad = [n for n in w.samples if not sample_ok(m, w, n)]
    if bad:
        raise LatchshiftError(f"{TOP}: {name}: O not settled at its rail at {bad[:4]} ({d / (name + '.log')})")
    cn = w.cn
    out = {"delay": {}, "transition": {}, "cap": {}}
    for key, v in m.items():
        if key.startswith("d_"):
            out["delay"][key] = v * 1e9
        elif key.startswith("tr_"):
            out["transition"][key] = v * 1e9
        elif key.startswith("q_"):
            pin = {"q_bl": "BL", "q_blb": "BLB", "q_clk": "CLK"}.get(key, key[2:].upper())
            out["cap"][pin] = abs(v) / cn["vddl"] * 1e12
    out["leakage_nw"] = -(m["p_vh"] * cn["vddh"] + m["p_vl"] * cn["vddl"]) * 1e9
    return out


# ----- setup / hold: every input and edge bisected side by side in one transient per step ----------
TRIALS = [(kind, i, edge) for kind in ("setup", "hold") for i in range(4) for edge in ("r", "f")]


def constraint_wave(corner: str, points: list[tuple[tuple, float]]) -> Wave:
    """Each (trial, t) as two clock cycles in registered mode (XOR4, others low, so O = Ii after a
    capture): cycle 0 captures the start value v0; cycle 1's clock edge at T1. Setup: Ii -> v1 at T1 - t,
    pass if O = v1 after the edge. Hold: Ii -> v1 at T1 - P / 2, back to v0 at T1 + t, pass if O = v1.
    A trial's edge is the data transition at t, as Liberty names its constraints: setup 'r' captures a
    rising Ii (v0 = 0), hold 'r' keeps a 0 against Ii rising after the edge (v0 = 1, v1 = 0)."""
    w = Wave(corner)
    P, sl = w.ls["P"], w.ls["slew0"]
    w.write(BENCH_WORD | 1 << le.RBIT, range(le.NCFG))
    w.t += P
    for n, ((kind, i, edge), t) in enumerate(points):
        v0, v1 = (0, 1) if (edge == "r") == (kind == "setup") else (1, 0)
        pin = f"I{i}"
        T0 = w.t
        w.set(T0, pin, v0, sl)
        w.set(T0 + P / 2, "CLK", 1, sl)
        w.set(T0 + P / 2 + 1.0, "CLK", 0, sl)
        T1 = T0 + 1.5 * P
        if kind == "setup":
            w.set(T1 - t, pin, v1, sl)
        else:
            w.set(T1 - P / 2, pin, v1, sl)
            w.set(T1 + t, pin, v0, sl)
        w.set(T1, "CLK", 1, sl)
        w.set(T1 + 1.0, "CLK", 0, sl)
        w.sample(f"c{n}", T1 + P / 2 - 0.25, v1, "vddh")
        w.set(T0 + 2 * P, pin, 0, sl)     # the input low again (O = the next trial's input) ...
        w.t = T0 + 2 * P + P / 4          # ... before the next trial starts
    return w


def trial_results(corner: str, points: list[tuple[tuple, float]], netlist: Path, d: Path, load: float,
                  name: str) -> list[bool]:
    """Pass / fail of each (trial, t), one transient per input (side by side), in the order given."""
    groups: dict[int, list[int]] = {}
    for n, (tr, _) in enumerate(points):
        groups.setdefault(tr[1], []).append(n)

    def one(i):
        w = constraint_wave(corner, [points[n] for n in groups[i]])
        m = transient(w, corner, load, netlist, d, f"{name}_i{i}")
        return {n: sample_ok(m, w, f"c{k}") for k, n in enumerate(groups[i])}
    out: dict[int, bool] = {}
    with ThreadPoolExecutor(len(groups)) as ex:
        for r in ex.map(one, sorted(groups)):
            out.update(r)
    return [out[n] for n in range(len(points))]


def constraints(corner: str, netlist: Path, d: Path, load: float) -> dict:
    """{(kind, input, edge): ns}: setup and hold bisected to lib_bisect_ps, the passing end kept."""
    s = le.settings()
    br = {"setup": list(s["lib_setup_bracket_ns"]), "hold": list(s["lib_hold_bracket_ns"])}
    # pass at the bracket's safe end, fail at the other: setup passes at its largest t, hold at its largest
    lo = {tr: br[tr[0]][0] for tr in TRIALS}
    hi = {tr: br[tr[0]][1] for tr in TRIALS}
    pts = [(tr, lo[tr]) for tr in TRIALS] + [(tr, hi[tr]) for tr in TRIALS]
    for (tr, t), ok in zip(pts, trial_results(corner, pts, netlist, d, load, f"constraint_{corner}_ends")):
        if ok != (t == hi[tr]):
            raise LatchshiftError(f"{TOP}: {corner}: {tr} at {t} ns: the bracket does not hold ({d})")
    step = 0
    while any(hi[tr] - lo[tr] > s["lib_bisect_ps"] / 1000 for tr in TRIALS):
        step += 1
        pts = [(tr, (lo[tr] + hi[tr]) / 2) for tr in TRIALS]
        for (tr, t), ok in zip(pts, trial_results(corner, pts, netlist, d, load, f"constraint_{corner}_{step}")):
            if ok:
                hi[tr] = t
            else:
                lo[tr] = t
    return {tr: hi[tr] for tr in TRIALS}


def characterise(corner: str, d: Path | None = None) -> dict:
    ls = lib_settings()
    res = le.ensure_built()
    netlist = Path(res["pex_netlist"])
    d = Path(d) if d else le.WORK / "liberty"
    with ThreadPoolExecutor(len(ls["loads"]) + 1) as ex:
        grid = [ex.submit(grid_point, corner, ld, netlist, d) for ld in ls["loads"]]
        cons = ex.submit(constraints, corner, netlist, d, ls["loads"][len(ls["loads"]) // 2])
        pts = [g.result() for g in grid]
        con = cons.result()
    return {"corner": corner, "grid": pts, "constraints": {f"{k}_{i}_{e}": v for (k, i, e), v in con.items()},
            "area": res["facts"]["die_um"][0] * res["facts"]["die_um"][1]}


def table(pts: list[dict], what: str, key: str) -> list[list[float]]:
    """values[slew][load] of one measurement name pattern key (with {j} for the slew index)."""
    n = len(lib_settings()["slews"])
    return [[p[what][key.format(j=j)] for p in pts] for j in range(n)]


def up(v: float) -> str:
    """A constraint (ns) written to the ps, rounded towards the passing side (later data, later change)."""
    return f"{math.ceil(round(v * 1000, 6)) / 1000:.3f}"


def liberty_text(r: dict) -> str:
    corner = r["corner"]
    ls, cn = lib_settings(), template()["corners"][corner]
    num = liberty.num
    name = f"{TOP}__{liberty.corner_tag(corner)}"
    n1, n2 = len(ls["slews"]), len(ls["loads"])
    tmpl = f"delay_le_{n1}x{n2}"
    pct = lambda v: f"{v * 100:g}"
    out = [
        f"/* {name}: latchshift logic element macro at corner {corner} ({cn['model']} models, {cn['temp']} C,",
        f"   VDDH {cn['vddh']} V, VDDL {cn['vddl']} V). Generated by `python -m latchshift.le_views liberty` from",
        "   ngspice on the Magic-extracted routed macro; do not edit. Configuration XOR4 written through WL / BL",
        "   / BLB. I0..I3 -> O: combinational mode (bit 16 = 0, O swings 0..VDDL, delays at 50 % VDDL), other",
        "   inputs low; non_unate, as the sense is the configuration's. CLK -> O: registered mode (bit 16 = 1,",
        "   O swings 0..VDDH, delay to 50 % VDDH). O is declared related to VDDL, its lower swing. Setup / hold",
        "   of I0..I3 against CLK rising in registered mode, bisected at one slew (scalar). WL0..WL16, BL, BLB:",
        "   configuration pins, written before operation and static while it runs (capacitance only).",
        "   Leakage: registered mode, every input static, O low. */",
        f'library ("{name}") {{',
        '  technology ("cmos");', '  delay_model : "table_lookup";', '  time_unit : "1ns";',
        '  voltage_unit : "1V";', '  current_unit : "1mA";', '  pulling_resistance_unit : "1kohm";',
        '  leakage_power_unit : "1nW";', '  capacitive_load_unit (1, "pf");',
        "  nom_process : 1;", f"  nom_temperature : {num(cn['temp'])};", f"  nom_voltage : {num(cn['vddh'])};",
        f'  operating_conditions ("{liberty.corner_tag(corner)}") {{', "    process : 1;",
        f"    temperature : {num(cn['temp'])};", f"    voltage : {num(cn['vddh'])};", "  }",
        f'  default_operating_conditions : "{liberty.corner_tag(corner)}";',
        f'  voltage_map ("VDDH", {num(cn["vddh"])});', f'  voltage_map ("VDDL", {num(cn["vddl"])});',
        '  voltage_map ("VSS", 0);',
        f"  input_threshold_pct_rise : {pct(ls['dp'])};", f"  input_threshold_pct_fall : {pct(ls['dp'])};",
        f"  output_threshold_pct_rise : {pct(ls['dp'])};", f"  output_threshold_pct_fall : {pct(ls['dp'])};",
        f"  slew_lower_threshold_pct_rise : {pct(ls['lo'])};", f"  slew_lower_threshold_pct_fall : {pct(ls['lo'])};",
        f"  slew_upper_threshold_pct_rise : {pct(ls['hi'])};", f"  slew_upper_threshold_pct_fall : {pct(ls['hi'])};",
        "  slew_derate_from_library : 1;", "  default_max_transition : " + num(ls["slews"][-1]) + ";",
        f'  lu_table_template ("{tmpl}") {{', "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{", ".join(str(k + 1) for k in range(n1))}");',
        f'    index_2 ("{", ".join(str(k + 1) for k in range(n2))}");', "  }",
        f'  cell ("{TOP}") {{', f"    area : {num(r['area'])};", "    dont_touch : true;", "    dont_use : true;",
        f"    cell_leakage_power : {num(r['leak'])};",
    ]
    for p in SUPPLIES:
        out += [f'    pg_pin ("{p}") {{', f"      pg_type : {'primary_ground' if p == 'VSS' else 'primary_power'};",
                f'      voltage_name : "{p}";', "    }"]
    pts = r["grid"]
    cap = {p: sum(g["cap"][p] for g in pts) / len(pts) for p in pts[0]["cap"]}
    for pin in le.INPUTS:
        out += [f'    pin ("{pin}") {{', "      direction : input;", '      related_power_pin : "VDDL";',
                '      related_ground_pin : "VSS";', f"      capacitance : {num(cap[pin])};"]
        if pin == "CLK":
            out.append("      clock : true;")
        if pin in le.SELECTS:
            i = int(pin[1:])
            for kind in ("setup", "hold"):
                out += ["      timing () {", '        related_pin : "CLK";', f"        timing_type : {kind}_rising;",
                        f'        rise_constraint (scalar) {{ values ("{up(r["constraints"][f"{kind}_{i}_r"])}"); }}',
                        f'        fall_constraint (scalar) {{ values ("{up(r["constraints"][f"{kind}_{i}_f"])}"); }}',
                        "      }"]
        out.append("    }")
    out += ['    pin ("O") {', "      direction : output;", '      related_power_pin : "VDDL";',
            '      related_ground_pin : "VSS";', f"      max_capacitance : {num(ls['loads'][-1])};"]

    def arc(related, sense, ttype, pre):
        lines = ["      timing () {", f'        related_pin : "{related}";', f"        timing_sense : {sense};"]
        if ttype:
            lines.append(f"        timing_type : {ttype};")
        for what, key in (("cell_rise", f"d_{pre}_{{j}}_r"), ("rise_transition", f"tr_{pre}_{{j}}_r"),
                          ("cell_fall", f"d_{pre}_{{j}}_f"), ("fall_transition", f"tr_{pre}_{{j}}_f")):
            kind = "delay" if what.startswith("cell") else "transition"
            buf: list[str] = []
            liberty._table(buf, "        ", what, tmpl, ls["slews"], ls["loads"], table(pts, kind, key))
            lines += buf
        return lines + ["      }"]
    for i in range(4):
        out += arc(f"I{i}", "non_unate", None, f"c{i}")
    out += arc("CLK", "non_unate", "rising_edge", "r")
    out += ["    }", "  }", "}"]
    return "\n".join(out) + "\n"


def liberty_files(corners: list[str] | None = None, folder: Path = FOLDER) -> list[Path]:
    corners = corners or list(template()["corners"])
    with ThreadPoolExecutor(len(corners)) as ex:
        results = list(ex.map(characterise, corners))
    paths = []
    for r in results:
        r["leak"] = sum(g["leakage_nw"] for g in r["grid"]) / len(r["grid"])
        p = lib_path(r["corner"], folder)
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(liberty_text(r))
        paths.append(p)
    return paths


# ----- command line --------------------------------------------------------------------------------
def main(argv: list[str]) -> int:
    usage = "usage: python -m latchshift.le_views lef | verilog | liberty"
    try:
        if argv == ["lef"]:
            FOLDER.mkdir(parents=True, exist_ok=True)
            text = lef_text(le.ensure_built())
            LEF_PATH.write_text(text)
            say(f"wrote {LEF_PATH}")
        elif argv == ["verilog"]:
            FOLDER.mkdir(parents=True, exist_ok=True)
            VERILOG_PATH.write_text(verilog_text())
            say(f"wrote {VERILOG_PATH}")
        elif argv == ["liberty"]:
            for p in liberty_files():
                say(f"wrote {p}")
        else:
            print(usage, file=sys.stderr)
            return 2
    except LatchshiftError as e:
        print(f"latchshift: error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
