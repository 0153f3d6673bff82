"""Characterisation of the row cells from their Magic-extracted netlists (with parasitic capacitance).

One ngspice deck per cell and corner (templates/char_cell.spice.j2): a DC operating point per input
state (leakage), then, in a .control loop, one transient per (input slew, output load) grid point with
a rising and a falling input edge. Measured per point: propagation delay (at template delay_pct of each
pin's own supply), output transition (slew_lower_pct .. slew_upper_pct), the energy drawn from all
supplies in each half period, and the input charge (pin capacitance).

Conventions, stated in the Liberty header as well:
- input ramps are linear; a slew S (between the thresholds) is a full-swing ramp of S / (upper - lower);
- VDDL cells: input and output swing 0..VDDL; VDDH cells: 0..VDDH;
- internal energy of an output transition = energy from VDDH and VDDL during that half period minus
  1/2 C_load V_out^2 (the switching energy a tool adds itself per transition, as in the kit's split);
- leakage = sum over supplies of V * I at the DC operating point, per input state.

Results are cached per cell and corner under build/char_cache/, keyed by a hash of everything they
depend on (cell folder files, template, generator and checker sources, deck templates, tool versions).
"""
from __future__ import annotations

import fcntl
import hashlib
import json
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from functools import lru_cache
from pathlib import Path

from . import cells
from .config import BUILD, ROOT, TEMPLATES, LatchshiftError, cell_build, model_lib, template, tool
from .tools import render, run, workdir

SOURCES = ("characterise.py", "layout.py", "cells.py", "cdl.py", "verify.py", "simulate.py", "tools.py",
           "config.py")
DECKS = ("char_cell.spice.j2", "magic_extract.tcl.j2")
CACHE = BUILD / "char_cache"
KEYS = ("slew_index", "load_index", "slew_lower_pct", "slew_upper_pct", "delay_pct", "tstep_ps", "tstep_ps_per_ns", "tstep_ps_per_pf", "start_ns",
        "settle_ns", "settle_ns_per_pf", "settled_tol", "pin_cap_point", "digits", "resim_fraction",
        "resim_tolerance", "datasheet_slew", "datasheet_load")
LOGIC = ("inv", "buf")
ROW_KINDS = LOGIC + ("tiehi", "tielo", "tap", "fill")   # the kinds this module knows how to characterise


def row_cells() -> list[str]:
    """The cells characterised here; other kinds (e.g. a latch) need their own method."""
    return [n for n in cells.names() if cells.get(n).kind in ROW_KINDS]


def settings() -> dict:
    t = template()
    s = t.get("characterisation")
    if not isinstance(s, dict):
        raise LatchshiftError("tech/template.toml: no [characterisation] section")
    missing = [k for k in KEYS if k not in s]
    if missing:
        raise LatchshiftError(f"tech/template.toml: [characterisation] lacks {', '.join(missing)}")
    for k in ("slew_index", "load_index"):
        v = s[k]
        if len(v) < 5 or any(b <= a for a, b in zip(v, v[1:])) or v[0] <= 0:
            raise LatchshiftError(f"tech/template.toml: [characterisation] {k} needs >= 5 rising positive values")
    if not 0 < s["slew_lower_pct"] < s["delay_pct"] < s["slew_upper_pct"] < 100:
        raise LatchshiftError("tech/template.toml: [characterisation] needs 0 < slew_lower < delay < slew_upper < 100")
    return s


def corner(name: str) -> dict:
    cs = template()["corners"]
    if name not in cs:
        raise LatchshiftError(f"unknown corner '{name}' (known: {', '.join(cs)})")
    return cs[name]


def fingers(cell: cells.Cell) -> int:
    return int(cell.params.get("fingers", 1))


def grid(cell: cells.Cell) -> tuple[list[float], list[float]]:
    """Input slews (ns) and output loads (pF) of the cell's tables."""
    s = settings()
    f = fingers(cell)
    return list(s["slew_index"]), [round(c * f, 9) for c in s["load_index"]]


def levels(cell: cells.Cell, c: dict) -> tuple[float, float]:
    """Input and output swing of the cell at corner c."""
    v = c["vddl"] if cell.supply == "VDDL" else c["vddh"]
    return v, v


@lru_cache(maxsize=None)
def _versions() -> str:
    out = []
    for cmd in (["ngspice", "--version"], ["magic", "--version"]):
        tool(cmd[0])
        p = subprocess.run(cmd, capture_output=True, text=True, stdin=subprocess.DEVNULL)
        out.append(" ".join((p.stdout + p.stderr).split())[:300])
    return "\n".join(out)


def inputs_key(cell: cells.Cell, corner_name: str) -> str:
    h = hashlib.sha256()
    h.update(f"{corner_name}\n{json.dumps(corner(corner_name), sort_keys=True)}\n".encode())
    files = [cell.folder / "cell.toml", cell.cdl_path]
    files += [ROOT / "tech" / "template.toml"]
    files += [Path(__file__).parent / n for n in SOURCES] + [TEMPLATES / n for n in DECKS]
    for p in files:
        h.update(p.name.encode() + b"\0" + p.read_bytes() + b"\0")
    h.update(f"{model_lib()}\n{_versions()}".encode())
    return h.hexdigest()


def arc_sense(cell: cells.Cell) -> str:
    """positive_unate / negative_unate of a one-input cell, from its function in cell.toml ("Y = A" or
    "Y = !A"); the DC operating points of the characterisation deck confirm it on the extracted circuit."""
    f = "".join(str(cell.params.get("function", "")).split())
    pin, out = cell.inputs[0], cell.outputs[0]
    if f == f"{out}={pin}":
        return "positive_unate"
    if f in (f"{out}=!{pin}", f"{out}=~{pin}"):
        return "negative_unate"
    raise LatchshiftError(f"{cell.folder / 'cell.toml'}: function '{cell.params.get('function')}' is not "
                          f"'{out} = {pin}' or '{out} = !{pin}'")


def expected_level(cell: cells.Cell, code: int) -> dict[str, int]:
    """Logic level of each output in input state code (bit i = input i), from cell.toml's function."""
    if cell.kind in ("tiehi", "tielo"):
        return {o: int(cell.kind == "tiehi") for o in cell.outputs}
    if cell.kind in LOGIC:
        bit = code & 1
        return {cell.outputs[0]: bit if arc_sense(cell) == "positive_unate" else 1 - bit}
    return {}


def _num(v: float) -> str:
    return f"{v:.7g}"


def point(tag: str, cell: cells.Cell, slew: float, load: float, sense: str, vin: float, vout: float) -> dict:
    """One transient: a rising then a falling input edge; measurements named <tag>_<what>."""
    s = settings()
    pin, out = cell.inputs[0], cell.outputs[0]
    lo, hi, dp = s["slew_lower_pct"] / 100, s["slew_upper_pct"] / 100, s["delay_pct"] / 100
    ramp = slew / (hi - lo)
    half = ramp + s["settle_ns"] + s["settle_ns_per_pf"] * load / fingers(cell)
    td = s["start_ns"]
    tstep = s["tstep_ps"] + s["tstep_ps_per_ns"] * slew + s["tstep_ps_per_pf"] * load / fingers(cell)
    t1, t2 = td + half, td + 2 * half
    first = "rise" if sense == "positive_unate" else "fall"      # output edge on the rising input
    second = "fall" if first == "rise" else "rise"

    def trans(edge: str) -> str:
        a, b = (lo, hi) if edge == "rise" else (hi, lo)
        return (f"trig v({out}) val={_num(a * vout)} {edge}=1 targ v({out}) val={_num(b * vout)} {edge}=1")

    m = [
        f"{tag}_d1 trig v({pin}) val={_num(dp * vin)} rise=1 targ v({out}) val={_num(dp * vout)} {first}=1",
        f"{tag}_d2 trig v({pin}) val={_num(dp * vin)} fall=1 targ v({out}) val={_num(dp * vout)} {second}=1",
        f"{tag}_t1 {trans(first)}",
        f"{tag}_t2 {trans(second)}",
    ]
    for w, (a, b) in enumerate(((td, t1), (t1, t2)), 1):
        for src in ("VH", "VL", f"V{pin}"):
            m.append(f"{tag}_q{src.lower()}{w} integ i({src}) from={_num(a)}n to={_num(b)}n")
        m.append(f"{tag}_v{w} find v({out}) at={_num(b)}n")
    return dict(tag=tag, pin=pin, out=out, slew=_num(slew), load=_num(load), ramp=_num(ramp), half=_num(half),
                td=_num(td), pw=_num(half - ramp), per=_num(2 * half), tstop=_num(t2 + 2 * tstep / 1000), tstep=_num(tstep), meas=m,
                first=first, sense=sense, load_pf=load)


def states(cell: cells.Cell, vin: float) -> list[dict]:
    out = []
    n = len(cell.inputs)
    for code in range(2 ** n):
        bits = [(name, code >> i & 1) for i, name in enumerate(cell.inputs)]
        when = "&".join(name if b else f"!{name}" for name, b in bits)
        out.append(dict(tag=f"s{code}", levels=[(name, _num(vin if b else 0.0)) for name, b in bits], when=when))
    return out


def _measures(log: str) -> dict[str, float]:
    out = {}
    for m in re.finditer(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)", log, re.M | re.I):
        out[m.group(1).lower()] = float(m.group(2))
    return out


def canonical_netlist(netlist: Path, dest: Path) -> Path:
    """Magic writes the parasitic capacitors in a different order (and with their two nodes either way
    round) from run to run; ngspice's sums then differ in the last bits (measured: 1e-4 relative). Sort
    the element lines by their text without the name, the capacitor nodes by name, and renumber, so that
    the same layout always gives the same deck and the same results."""
    head, body, tail, inside = [], [], [], False
    for line in netlist.read_text().splitlines():
        t = line.split()
        if t and t[0].lower() == ".subckt":
            inside = True
            head.append(line)
        elif t and t[0].lower() == ".ends":
            inside = False
            tail.append(line)
        elif inside and t and t[0][0].upper() == "C" and len(t) == 4:
            body.append(("C", " ".join(sorted(t[1:3]) + t[3:])))      # the node pair's order varies too
        elif inside and t and t[0][0].upper() in "CXRM":
            body.append((t[0][0].upper(), " ".join(t[1:])))
        elif inside and t and line.lstrip().startswith("+"):
            raise LatchshiftError(f"{netlist}: continuation lines are not expected in Magic's netlist")
        else:
            (head if inside or not tail else tail).append(line)
    count: dict[str, int] = {}
    lines = []
    for kind, rest in sorted(body):
        n = count.get(kind, 0)
        count[kind] = n + 1
        lines.append(f"{kind}{n} {rest}")
    dest.write_text("\n".join(head + lines + tail) + "\n")
    return dest


def _simulate(cell: cells.Cell, corner_name: str, d: Path, pts: list[tuple[float, float]],
              sense: str | None, what: str) -> tuple[list[dict], list[dict], dict]:
    """Extract the cell into d, run one deck over the given (slew ns, load pF) points and the leakage
    states. Returns the point measurements, the leakage states and the raw measurement dict."""
    from .simulate import port_map
    from .verify import cell_gds, extract
    c = corner(corner_name)
    s = settings()
    gds = cell_gds(cell.name, d)
    _, pex = extract(gds, cell.name, d, what)
    netlist = canonical_netlist(pex, d / f"{cell.name}.char.spice")
    ports = port_map(cell, netlist)
    vin, vout = levels(cell, c)
    sts = states(cell, vin)
    points = [point(f"p{k}", cell, sl, ld, sense, vin, vout) for k, (sl, ld) in enumerate(pts)]
    deck = render("char_cell.spice.j2", d / "char.spice", cell=cell.name, corner=corner_name,
                  modellib=model_lib(), model=c["model"], netlist=netlist, temp=c["temp"], vddh=c["vddh"],
                  vddl=c["vddl"], vin=vin, vout=vout, ports=ports, inputs=cell.inputs, outputs=cell.outputs,
                  states=sts, points=points, delay_pct=s["delay_pct"],
                  lo_pct=s["slew_lower_pct"], hi_pct=s["slew_upper_pct"])
    log = d / "ngspice.log"
    m = _measures(run(["ngspice", "-b", str(deck)], d, log, what, timeout=1800))

    def get(name: str) -> float:
        if name not in m:
            raise LatchshiftError(f"{what}: ngspice gave no '{name}' ({log})")
        return m[name]

    leak = []
    for code, st in enumerate(sts):
        for o, bit in expected_level(cell, code).items():
            v = get(f"{st['tag']}_v{o.lower()}")
            if abs(v - bit * vout) > s["settled_tol"] * vout:
                raise LatchshiftError(f"{what}: DC state {st['when'] or 'of the tie cell'}: {o} = {v:.4f} V, "
                                      f"function '{cell.params.get('function')}' wants {bit * vout} V ({log})")
        p = -(c["vddh"] * get(f"{st['tag']}_ih") + c["vddl"] * get(f"{st['tag']}_il"))
        leak.append(dict(when=st["when"], nw=p * 1e9))
    res = []
    tol = s["settled_tol"]
    for p in points:
        t = p["tag"]
        e = [-(c["vddh"] * get(f"{t}_qvh{w}") + c["vddl"] * get(f"{t}_qvl{w}")) * 1e12 for w in (1, 2)]  # pJ
        q = [get(f"{t}_qv{p['pin'].lower()}{w}") for w in (1, 2)]
        # output level at the end of each half period: settled at the rail the edge goes to
        for w, edge in ((1, p["first"]), (2, "fall" if p["first"] == "rise" else "rise")):
            v = get(f"{t}_v{w}")
            want = vout if edge == "rise" else 0.0
            if abs(v - want) > tol * vout:
                raise LatchshiftError(f"{what}: output not settled at point {t} (slew {p['slew']} ns, load "
                                      f"{p['load']} pF): {v:.4f} V after half period {w}, want {want} V ({log})")
        load_e = 0.5 * p["load_pf"] * vout ** 2          # pJ
        d1, d2, t1, t2 = (get(f"{t}_{k}") * 1e9 for k in ("d1", "d2", "t1", "t2"))
        r = dict(slew=float(p["slew"]), load=p["load_pf"], cap_rise=-q[0] / vin * 1e12, cap_fall=q[1] / vin * 1e12)
        if p["first"] == "rise":
            r.update(cell_rise=d1, cell_fall=d2, rise_transition=t1, fall_transition=t2,
                     rise_power=e[0] - load_e, fall_power=e[1] - load_e)
        else:
            r.update(cell_fall=d1, cell_rise=d2, fall_transition=t1, rise_transition=t2,
                     fall_power=e[0] - load_e, rise_power=e[1] - load_e)
        for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            if not r[k] > 0:
                raise LatchshiftError(f"{what}: non-positive {k} {r[k]} at point {t} ({log})")
        res.append(r)
    return res, leak, m


def _compute(cell: cells.Cell, corner_name: str, key: str) -> dict:
    step = f"char_{corner_name}"
    d = workdir(cell_build(cell.name), step)
    what = f"{cell.name}: {step}"
    if True:   # a failure keeps the work folder (its log is named in the error) but writes no cache entry
        result = dict(cell=cell.name, corner=corner_name, key=key, kind=cell.kind, supply=cell.supply)
        pts, sense = [], None
        if cell.kind in LOGIC:
            if len(cell.inputs) != 1 or len(cell.outputs) != 1:
                raise LatchshiftError(f"{what}: characterisation handles one-input one-output logic cells only")
            sense = arc_sense(cell)
            slews, loads = grid(cell)
            pts = [(sl, ld) for sl in slews for ld in loads]
            result.update(slews=slews, loads=loads, sense=sense, pin=cell.inputs[0], out=cell.outputs[0])
        res, leak, _ = _simulate(cell, corner_name, d, pts, sense, what)
        result["leakage"] = leak
        if pts:
            n2 = len(result["loads"])
            tables = {}
            for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power"):
                tables[k] = [[res[i * n2 + j][k] for j in range(n2)] for i in range(len(result["slews"]))]
            result["tables"] = tables
            ci, cj = settings()["pin_cap_point"]
            at = res[ci * n2 + cj]
            result["pin_cap"] = dict(rise=at["cap_rise"], fall=at["cap_fall"],
                                     at=dict(slew=at["slew"], load=at["load"]))
        return result


def characterise(cell_name: str, corner_name: str) -> tuple[dict, bool]:
    """The cell's characterisation at the corner: (result, True if taken from the cache)."""
    cell = cells.get(cell_name)
    if cell.kind not in ROW_KINDS:
        raise LatchshiftError(f"{cell_name}: no characterisation method for kind '{cell.kind}' "
                              f"(handled: {', '.join(ROW_KINDS)})")
    cell.netlist()
    corner(corner_name)
    settings()
    key = inputs_key(cell, corner_name)
    CACHE.mkdir(parents=True, exist_ok=True)
    path = CACHE / f"{cell_name}__{corner_name}.json"
    with open(CACHE / f"{cell_name}__{corner_name}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)     # parallel test workers: one characterises, the rest read
        if path.is_file():
            try:
                old = json.loads(path.read_text())
            except json.JSONDecodeError:
                old = {}
            if old.get("key") == key:
                return old, True
        result = _compute(cell, corner_name, key)
        tmp = path.with_suffix(f".tmp{os.getpid()}")
        tmp.write_text(json.dumps(result, indent=1, sort_keys=True))
        os.replace(tmp, path)
        return result, False


def characterise_all(corner_names: list[str], names: list[str] | None = None, jobs: int | None = None) -> dict:
    """Every (cell, corner) in parallel; progress one line per cell and corner."""
    names = names or row_cells()
    jobs = jobs or os.cpu_count() or 1
    for n in names:
        cells.get(n)
    for c in corner_names:
        corner(c)
    settings()
    tasks = [(n, c) for n in names for c in corner_names]
    # the long (logic) decks first, so the short ones fill the gaps at the end
    tasks.sort(key=lambda t: (cells.get(t[0]).kind not in LOGIC, -fingers(cells.get(t[0])), t))

    def one(t):
        t0 = time.monotonic()
        res, cached = characterise(*t)
        print(f"[{t[0]} {t[1]}] {'cached' if cached else 'characterised'} in {time.monotonic() - t0:.1f} s",
              flush=True)
        return t, res

    out = {}
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        for t, res in ex.map(one, tasks):
            out[t] = res
    return out


def resimulate(cell_name: str, corner_name: str, slew: float, load: float, step: str = "") -> dict:
    """One extra transient at (slew ns, load pF), off the grid: delays and transitions in ns.
    step names the work folder (default resim_<corner>)."""
    cell = cells.get(cell_name)
    if cell.kind not in LOGIC:
        raise LatchshiftError(f"{cell_name}: no timing arc to re-simulate")
    corner(corner_name)
    step = step or f"resim_{corner_name}"
    d = workdir(cell_build(cell_name), step)
    what = f"{cell_name}: {step}"
    sense = arc_sense(cell)
    res, _, _ = _simulate(cell, corner_name, d, [(slew, load)], sense, what)
    return res[0]


if __name__ == "__main__":
    try:
        characterise_all(sys.argv[1:] or list(template()["corners"]))
    except LatchshiftError as e:
        print(f"latchshift: error: {e}", file=sys.stderr)
        sys.exit(2)
