"""Characterisation of the row cells from their Magic-extracted netlists (with parasitic capacitance).

One ngspice run per cell and corner deck (templates/char_cell.spice.j2). Per method:

- combinational cells (inv, buf, nand2, nor2, and any kind = "custom" cell without a step sequence):
  the truth table comes from the cell's Verilog model (Icarus Verilog, every input combination); the
  function in cell.toml is parsed (! ~ & | ^ ?: and parentheses), must give the same truth table, and is
  written to the Liberty in Liberty syntax. Arcs: from every input to every output it can change; the
  side inputs are held at the first combination (in input-code order) that sensitises the arc, and the
  timing_sense is read from the table (an input that changes an output both ways gets one arc per sense,
  each with its `when`). Per arc one transient per (input slew, output load) grid point with a rising and
  a falling input edge: propagation delay (at delay_pct of each pin's own supply), output transition
  (slew_lower_pct .. slew_upper_pct), energy from all supplies per half period, input charge (pin
  capacitance, per input from its own arc). Other outputs carry the first load of the grid. Leakage: a DC
  operating point per input state (every state), outputs checked against the truth table.
  Transmission-gate cells (cell.toml): complements = {PIN_N = "PIN"} drives PIN_N as !PIN everywhere (the
  states, the truth table and the arcs cover the legal codes only; an arc of PIN_N is its own transient,
  PIN falling as PIN_N rises); pin_supply = {PIN = "VDDH"} gives a pin its own swing (a select from a
  configuration latch); three_state = "OUT = expr" names where the model's OUT is z (a switch open): no
  arc starts or ends there, the DC state does not check it, and an input that changes OUT only to or from
  z (the switch's enable) has no arc: its capacitance comes from a transient of its own (the other free
  inputs at 0). A cell with a step sequence is characterised as combinational when cell.toml says
  method = "comb" (the sequence is then only the extracted-netlist check's).
- the configuration latch (kind cfglatch: enable WL, data BL with BLB its complement on VDDL, state on
  VDDH): bit lines are always driven as a complementary pair (BLB = !BL), as the Verilog model requires
  for a defined write. Arcs WL -> Q / QN (rising_edge, non_unate: WL rising writes the bit lines' value),
  BL -> Q / QN (the transparent latch, WL high; BL and BLB switch together, so the BLB arcs are the same
  measurement seen from BLB), Q and QN carrying the same load. Setup and hold of the bit-line pair
  against WL falling, and the minimum WL high pulse width, by bisection on the extracted netlist (ngspice
  control loop; a run passes when Q, at the end of the run, is on the side of VDDH/2 that a correct write
  or hold leaves it). Leakage per state (WL, BL, BLB, stored Q; WL high with equal bit lines is not a state
  of the model): a transient into the state, the supply currents after latch_leak_settle_ns.

Conventions, stated in the Liberty header as well:
- input ramps are linear; a slew S (between the thresholds) is a full-swing ramp of S / (upper - lower);
- inputs swing 0..their input supply (cell.toml input_supply, default supply), outputs 0..supply;
- internal energy of an event = energy from VDDH and VDDL during that half period minus 1/2 C V_out^2 for
  each loaded output that switched (the switching energy a tool adds itself per transition);
- leakage = sum over supplies (VDDH, VDDL) of V * I, per state; currents of the input drivers are theirs.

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
import tempfile
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from functools import lru_cache
from pathlib import Path

from . import cells
from .config import BUILD, ROOT, TEMPLATES, LatchshiftError, cell_build, model_lib, model_section, template, tool
from .tools import render, run, workdir

SOURCES = ("characterise.py", "layout.py", "cells.py", "cdl.py", "verify.py", "simulate.py", "tools.py",
           "config.py")
DECKS = ("char_cell.spice.j2", "magic_extract.tcl.j2", "tb_truth.v.j2")
CACHE = BUILD / "char_cache"
KEYS = ("slew_index", "load_index", "slew_lower_pct", "slew_upper_pct", "delay_pct", "tstep_ps", "tstep_ps_per_ns",
        "tstep_ps_per_pf", "start_ns", "settle_ns", "settle_ns_per_pf", "settled_tol", "pin_cap_point", "digits",
        "resim_fraction", "resim_tolerance", "datasheet_slew", "datasheet_load", "constraint_slew_points",
        "constraint_load_point", "constraint_search_ns", "bisect_resolution_ps", "constraint_near_ns",
        "latch_leak_settle_ns", "settle_retry_factor")
COMB_KINDS = ("inv", "buf", "nand2", "nor2")     # plus kind = "custom" cells without a step sequence
LATCH_KINDS = ("cfglatch",)
TIE_KINDS = ("tiehi", "tielo")
PHYSICAL_KINDS = ("tap", "fill")
DELAYS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWERS = ("rise_power", "fall_power")


def method(cell: cells.Cell) -> str | None:
    """How the cell is characterised: comb, latch, tie, physical, or None (no method for its kind)."""
    if cell.kind in PHYSICAL_KINDS:
        return "physical"
    if cell.kind in TIE_KINDS:
        return "tie"
    if cell.kind in LATCH_KINDS or "latch" in cell.params or "flop" in cell.params:
        return "latch"
    if "pulse" in cell.params:
        return "pulse"
    if (cell.kind in COMB_KINDS or cell.kind == "custom") and cell.inputs and cell.outputs \
            and ("sequence" not in cell.params or cell.params.get("method") == "comb"):
        return "comb"
    return None


def row_cells() -> list[str]:
    """The cells characterised here (every cell whose kind has a method)."""
    return [n for n in cells.names() if method(cells.get(n)) is not None]


def timed_cells() -> list[str]:
    """The cells with timing arcs (combinational, latch and pulse generator)."""
    return [n for n in cells.names() if method(cells.get(n)) in ("comb", "latch", "pulse")]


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
    pts = s["constraint_slew_points"]
    if len(pts) < 3 or any(b <= a for a, b in zip(pts, pts[1:])) or pts[0] < 0 or pts[-1] >= len(s["slew_index"]):
        raise LatchshiftError("tech/template.toml: [characterisation] constraint_slew_points needs >= 3 rising "
                              "indices into slew_index")
    if not 0 <= s["constraint_load_point"] < len(s["load_index"]):
        raise LatchshiftError("tech/template.toml: [characterisation] constraint_load_point is not an index of load_index")
    if not (s["constraint_search_ns"] > 0 and s["bisect_resolution_ps"] > 0 and s["latch_leak_settle_ns"] > 0
            and 0 < s["constraint_near_ns"] < s["constraint_search_ns"]):
        raise LatchshiftError("tech/template.toml: [characterisation] constraint_search_ns, bisect_resolution_ps and "
                              "latch_leak_settle_ns must be positive, constraint_near_ns between 0 and "
                              "constraint_search_ns")
    return s


def corner(name: str) -> dict:
    cs = template()["corners"]
    if name not in cs:
        raise LatchshiftError(f"unknown corner '{name}' (known: {', '.join(cs)})")
    return cs[name]


def fingers(cell: cells.Cell) -> int:
    return int(cell.params.get("fingers", 1))


def grid(cell: cells.Cell) -> tuple[list[float], list[float]]:
    """Input slews (ns) and output loads (pF) of the cell's tables: the template's indices, the loads times
    the cell's fingers; a cell whose output cannot meet the whole range (the pulse generator: its pulse
    must reach the rail) scales them down by cell.toml slew_scale / load_scale (its Liberty's
    max_transition and max_capacitance then say so)."""
    s = settings()
    f = float(cell.params.get("load_scale", fingers(cell)))
    k = float(cell.params.get("slew_scale", 1.0))
    if not (0 < f and 0 < k <= 1):
        raise LatchshiftError(f"{cell.folder / 'cell.toml'}: load_scale must be > 0 and slew_scale in (0, 1]")
    return [round(c * k, 9) for c in s["slew_index"]], [round(c * f, 9) for c in s["load_index"]]


def constraint_grid(cell: cells.Cell) -> tuple[list[float], float]:
    """Slews (ns) of the constraint tables (both indices) and the load (pF) on Q and QN while measuring."""
    s = settings()
    slews, loads = grid(cell)
    return [slews[k] for k in s["constraint_slew_points"]], loads[s["constraint_load_point"]]


def levels(cell: cells.Cell, c: dict) -> tuple[float, float]:
    """Input and output swing of the cell at corner c."""
    vin = c["vddl"] if cell.input_supply == "VDDL" else c["vddh"]
    vout = c["vddl"] if cell.supply == "VDDL" else c["vddh"]
    return vin, vout


def pin_levels(cell: cells.Cell, c: dict) -> dict[str, float]:
    """Each input's high level at corner c (cell.toml pin_supply, else the cell's input supply)."""
    return {p: c["vddl"] if cell.pin_supply(p) == "VDDL" else c["vddh"] for p in cell.inputs}


def _lv(vin, pin: str) -> float:
    """A pin's level from vin: one level for every input, or a {pin: level} table (pin_levels)."""
    return vin[pin] if isinstance(vin, dict) else vin


@lru_cache(maxsize=None)
def _versions() -> str:
    out = []
    for cmd in (["ngspice", "--version"], ["magic", "--version"], ["iverilog", "-V"]):
        tool(cmd[0])
        p = subprocess.run(cmd, capture_output=True, text=True, stdin=subprocess.DEVNULL)
        out.append(" ".join((p.stdout + p.stderr).split())[:300])
    return "\n".join(out)


def inputs_key(cell: cells.Cell, corner_name: str) -> str:
    h = hashlib.sha256()
    h.update(f"{corner_name}\n{json.dumps(corner(corner_name), sort_keys=True)}\n".encode())
    files = [cell.folder / "cell.toml", cell.cdl_path, cell.verilog_path]
    files += [ROOT / "tech" / "template.toml"]
    files += [Path(__file__).parent / n for n in SOURCES] + [TEMPLATES / n for n in DECKS]
    for p in files:
        h.update(p.name.encode() + b"\0" + (p.read_bytes() if p.is_file() else b"(missing)") + b"\0")
    h.update(f"{model_section(corner(corner_name)['model'])}\n{_versions()}".encode())
    return h.hexdigest()


# ---------------------------------------------------------------- the cell's function

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


def parse_expr(text: str):
    """A boolean expression as a tree: ('var', n), ('const', 0/1), ('not', a), ('and'|'or'|'xor', a, b),
    ('mux', sel, if1, if0). Operators, loosest first: ?: | ^ & and the prefix ! or ~; parentheses."""
    toks = []
    for m in _TOKEN.finditer(text):
        if m.group(1):
            toks.append(("var", m.group(1)))
        elif m.group(2):
            toks.append(("const", int(m.group(2))))
        elif m.group(3) and not m.group(3).isspace():
            toks.append(("op", m.group(3)))
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else ("end", None)

    def take(op):
        nonlocal pos
        if peek() != ("op", op):
            raise LatchshiftError(f"function '{text}': expected '{op}' at token {pos + 1}")
        pos += 1

    def ternary():
        c = binary(0)
        if peek() == ("op", "?"):
            take("?")
            a = ternary()
            take(":")
            b = ternary()
            return ("mux", c, a, b)
        return c

    ops = (("|", "or"), ("^", "xor"), ("&", "and"))

    def binary(level):
        if level == len(ops):
            return unary()
        left = binary(level + 1)
        while peek() == ("op", ops[level][0]):
            take(ops[level][0])
            left = (ops[level][1], left, binary(level + 1))
        return left

    def unary():
        nonlocal pos
        t = peek()
        if t in (("op", "!"), ("op", "~")):
            pos += 1
            return ("not", unary())
        if t == ("op", "("):
            take("(")
            e = ternary()
            take(")")
            return e
        if t[0] in ("var", "const"):
            pos += 1
            return t
        raise LatchshiftError(f"function '{text}': unexpected {t[1] if t[1] is not None else 'end'} at token {pos + 1}")

    e = ternary()
    if pos != len(toks):
        raise LatchshiftError(f"function '{text}': unexpected '{toks[pos][1]}' at token {pos + 1}")
    return e


def evaluate(e, env: dict[str, int]) -> int:
    k = e[0]
    if k == "var":
        if e[1] not in env:
            raise LatchshiftError(f"function: '{e[1]}' is not an input")
        return env[e[1]]
    if k == "const":
        return e[1]
    if k == "not":
        return 1 - evaluate(e[1], env)
    if k == "mux":
        return evaluate(e[2] if evaluate(e[1], env) else e[3], env)
    a, b = evaluate(e[1], env), evaluate(e[2], env)
    return {"and": a & b, "or": a | b, "xor": a ^ b}[k]


def liberty_expr(e, top: bool = True) -> str:
    """The tree in Liberty function syntax (! & | ^, parentheses; a ?: becomes its sum of products)."""
    k = e[0]
    if k == "var":
        return e[1]
    if k == "const":
        return str(e[1])
    if k == "not":
        return "!" + liberty_expr(e[1], False)
    if k == "mux":
        s = liberty_expr(e[1], False)
        t = f"({s} & {liberty_expr(e[2], False)}) | (!{s} & {liberty_expr(e[3], False)})"
    else:
        op = {"and": "&", "or": "|", "xor": "^"}[k]
        t = f"{liberty_expr(e[1], False)} {op} {liberty_expr(e[2], False)}"
    return t if top else f"({t})"


def functions(cell: cells.Cell) -> dict[str, tuple]:
    """cell.toml's function: 'OUT = expression', several separated by ';', one per output."""
    text = str(cell.params.get("function", ""))
    out = {}
    for part in filter(None, (p.strip() for p in text.split(";"))):
        if "=" not in part:
            raise LatchshiftError(f"{cell.folder / 'cell.toml'}: function '{part}' is not 'OUT = expression'")
        name, expr = (x.strip() for x in part.split("=", 1))
        try:
            out[name] = parse_expr(expr)
        except LatchshiftError as e:
            raise LatchshiftError(f"{cell.folder / 'cell.toml'}: {e}")
    if sorted(out) != sorted(cell.outputs):
        raise LatchshiftError(f"{cell.folder / 'cell.toml'}: function assigns {sorted(out)}, outputs are {cell.outputs}")
    return out


def liberty_function(cell: cells.Cell, out: str) -> str:
    return liberty_expr(functions(cell)[out])


def three_states(cell: cells.Cell) -> dict[str, tuple]:
    """cell.toml three_state: 'OUT = expression' (true where OUT is high-impedance), ';' between outputs."""
    text = str(cell.params.get("three_state", ""))
    out = {}
    for part in filter(None, (p.strip() for p in text.split(";"))):
        name, _, expr = (x.strip() for x in part.partition("="))
        if not expr or name not in cell.outputs:
            raise LatchshiftError(f"{cell.folder / 'cell.toml'}: three_state '{part}' is not 'OUT = expression'")
        try:
            out[name] = parse_expr(expr)
        except LatchshiftError as e:
            raise LatchshiftError(f"{cell.folder / 'cell.toml'}: {e}")
    return out


@lru_cache(maxsize=None)
def _truth_table(name: str) -> tuple:
    from .simulate import model_outputs
    cell = cells.get(name)
    codes = cell.legal_codes()
    d = Path(tempfile.mkdtemp(prefix="char_model_", dir=cell_build(name)))
    rows = model_outputs(cell, codes, d)
    fs = functions(cell)
    ts = three_states(cell)
    for code, row in zip(codes, rows):
        env = {p: code >> i & 1 for i, p in enumerate(cell.inputs)}
        for o, f in fs.items():
            z = o in ts and evaluate(ts[o], env) == 1
            if z != (row[o] == "z") or (not z and evaluate(f, env) != row[o]):
                raise LatchshiftError(f"{name}: cell.toml function gives {o} = {'z' if z else evaluate(f, env)} at "
                                      f"{state_when(cell.inputs, code)}, the Verilog model {row[o]}")
    for p in d.iterdir():
        p.unlink()
    d.rmdir()
    return tuple((code, tuple(sorted(r.items()))) for code, r in zip(codes, rows))


def truth_table(cell: cells.Cell) -> dict[int, dict]:
    """Output levels (0, 1, or "z" for a three-state output) per legal input code (bit i = input i), from
    the Verilog model, checked against cell.toml."""
    return {code: dict(r) for code, r in _truth_table(cell.name)}


def state_when(names: list[str], code: int) -> str:
    return "&".join(n if code >> i & 1 else f"!{n}" for i, n in enumerate(names))


def sensitisations(inputs: list[str], outputs: list[str], table, complements: dict | None = None) -> list[dict]:
    """The arcs of a combinational table (a list indexed by input code, or {code: row} over the legal
    codes): for each input and output, the first side-input combination (input-code order) per sense in
    which toggling the input (with its complement pins, which then are no side inputs) toggles the output
    between 0 and 1 (z rows start or end no arc). One arc per (input, output) if the output is unate in
    the input (when = None), else one per sense with its when."""
    rows = table if isinstance(table, dict) else dict(enumerate(table))
    comp = complements or {}
    partner = {p: [n for n, q in comp.items() if q == p] + ([comp[p]] if p in comp else []) for p in inputs}
    arcs = []
    for i, pin in enumerate(inputs):
        flip = (1 << i) | sum(1 << inputs.index(q) for q in partner[pin])
        for out in outputs:
            found: dict[str, int] = {}
            for code in sorted(rows):
                if code >> i & 1 or code ^ flip not in rows:
                    continue
                y0, y1 = rows[code][out], rows[code ^ flip][out]
                if y0 != y1 and "z" not in (y0, y1):
                    found.setdefault("positive_unate" if y1 > y0 else "negative_unate", code)
            for sense, code in sorted(found.items()):
                side = {p: code >> k & 1 for k, p in enumerate(inputs) if k != i and p not in partner[pin]}
                when = None if len(found) == 1 else \
                    "&".join(p if v else f"!{p}" for p, v in side.items()) or None
                arc = dict(pin=pin, out=out, sense=sense, side=side, when=when, type="combinational")
                if partner[pin]:      # driven as the pin's inverse during the arc
                    arc["inverse"] = partner[pin]
                arcs.append(arc)
    return arcs


def cell_arcs(cell: cells.Cell) -> list[dict]:
    """The combinational arcs of a cell (its truth table, its complement pairs)."""
    return sensitisations(cell.inputs, cell.outputs, truth_table(cell), cell.complements)


def enable_pins(cell: cells.Cell) -> list[str]:
    """Inputs with no arc that change a three-state output only between a level and z (a switch's enable)."""
    rows = truth_table(cell)
    with_arc = {a["pin"] for a in cell_arcs(cell)}
    comp = cell.complements
    out = []
    for i, p in enumerate(cell.inputs):
        if p in with_arc:
            continue
        flip = (1 << i) | sum(1 << cell.inputs.index(q) for q in
                              [n for n, x in comp.items() if x == p] + ([comp[p]] if p in comp else []))
        if any(any(rows[c][o] != rows[c ^ flip][o] and "z" in (rows[c][o], rows[c ^ flip][o])
                   for o in cell.outputs) for c in rows if c ^ flip in rows):
            out.append(p)
    return out


def arc_sense(cell: cells.Cell) -> str:
    """The timing sense of a one-input combinational cell (from its truth table)."""
    arcs = cell_arcs(cell)
    if len(arcs) != 1:
        raise LatchshiftError(f"{cell.name}: {len(arcs)} arcs, not one")
    return arcs[0]["sense"]


def expected_level(cell: cells.Cell, code: int) -> dict[str, int]:
    """Logic level of each output in input state code (bit i = input i)."""
    if cell.kind in TIE_KINDS:
        return {o: int(cell.kind == "tiehi") for o in cell.outputs}
    if method(cell) == "comb":
        return truth_table(cell)[code]
    return {}


# ---------------------------------------------------------------- deck pieces

def _num(v: float) -> str:
    return f"{v:.7g}"


def _ramp(slew: float) -> float:
    s = settings()
    return slew / ((s["slew_upper_pct"] - s["slew_lower_pct"]) / 100)


def _tstep(cell: cells.Cell, slew: float, load: float) -> float:
    s = settings()
    return s["tstep_ps"] + s["tstep_ps_per_ns"] * slew + s["tstep_ps_per_pf"] * load / fingers(cell)


def _settle(cell: cells.Cell, load: float, scale: float = 1.0) -> float:
    s = settings()
    return (s["settle_ns"] + s["settle_ns_per_pf"] * load / fingers(cell)) * scale


def _pulse(src: str, v1: float, v2: float, td: float, ramp: float, pw: float, per: float) -> str:
    return (f"alter @V{src}[pulse] = [ {_num(v1)} {_num(v2)} {_num(td)}n {_num(ramp)}n {_num(ramp)}n "
            f"{_num(pw)}n {_num(per)}n ]")


def _trans(node: str, edge: str, vout: float, nth: int = 1) -> str:
    s = settings()
    lo, hi = s["slew_lower_pct"] / 100, s["slew_upper_pct"] / 100
    a, b = (lo, hi) if edge == "rise" else (hi, lo)
    return f"trig v({node}) val={_num(a * vout)} {edge}={nth} targ v({node}) val={_num(b * vout)} {edge}={nth}"


def _delay(pin: str, pin_edge: str, pin_nth: int, vin: float, node: str, edge: str, nth: int, vout: float) -> str:
    dp = settings()["delay_pct"] / 100
    return (f"trig v({pin}) val={_num(dp * vin)} {pin_edge}={pin_nth} "
            f"targ v({node}) val={_num(dp * vout)} {edge}={nth}")


def _windows(tag: str, m: list, wins, charge_pins, nodes) -> None:
    for w, (a, b) in enumerate(wins, 1):
        for src in ["VH", "VL"] + [f"V{p}" for p in charge_pins]:
            m.append(f"{tag}_q{src.lower()}{w} integ i({src}) from={_num(a)}n to={_num(b)}n")
        for o in nodes:
            m.append(f"{tag}_v{o.lower()}{w} find v({o}) at={_num(b)}n")


def comb_point(tag: str, cell: cells.Cell, arc: dict, slew: float, load: float, vin, vout: float,
               scale: float = 1.0) -> dict:
    """One transient of a combinational arc: the input rises then falls (its complement pins the other
    way), side inputs held. vin: one level for every input or {pin: level}."""
    s = settings()
    pin, out = arc["pin"], arc["out"]
    ramp = _ramp(slew)
    half = ramp + _settle(cell, load, scale)
    td = s["start_ns"]
    tstep = _tstep(cell, slew, load)
    t1, t2 = td + half, td + 2 * half
    first = "rise" if arc["sense"] == "positive_unate" else "fall"      # output edge on the rising input
    second = "fall" if first == "rise" else "rise"
    base = grid(cell)[1][0]
    alters = [f"alter CL{o} = {_num(load if o == out else base)}p" for o in cell.outputs]
    for p in cell.inputs:
        if p == pin:
            alters.append(_pulse(p, 0, _lv(vin, p), td, ramp, half - ramp, 2 * half))
        elif p in arc.get("inverse", ()):
            alters.append(_pulse(p, _lv(vin, p), 0, td, ramp, half - ramp, 2 * half))
        else:
            lv = _lv(vin, p) * arc["side"][p]
            alters.append(_pulse(p, lv, lv, td, ramp, half - ramp, 2 * half))
    v = _lv(vin, pin)
    m = [f"{tag}_d1 {_delay(pin, 'rise', 1, v, out, first, 1, vout)}",
         f"{tag}_d2 {_delay(pin, 'fall', 1, v, out, second, 1, vout)}",
         f"{tag}_t1 {_trans(out, first, vout)}", f"{tag}_t2 {_trans(out, second, vout)}"]
    _windows(tag, m, ((td, t1), (t1, t2)), [pin], [out])
    return dict(tag=tag, comment=f"{pin} -> {out} slew {_num(slew)} ns (ramp {_num(ramp)} ns), load {_num(load)} pF",
                alters=alters, meas=m, tstep=_num(tstep), tstop=_num(t2 + 2 * tstep / 1000),
                slew=slew, load=load, first=first)


def _comb_results(cell: cells.Cell, arc: dict, p: dict, get, c: dict, vin: float, vout: float, what: str) -> dict:
    s = settings()
    t = p["tag"]
    out = arc["out"]
    e = [-(c["vddh"] * get(f"{t}_qvh{w}") + c["vddl"] * get(f"{t}_qvl{w}")) * 1e12 for w in (1, 2)]  # pJ
    q = [get(f"{t}_qv{arc['pin'].lower()}{w}") for w in (1, 2)]
    vin = _lv(vin, arc["pin"])
    for w, edge in ((1, p["first"]), (2, "fall" if p["first"] == "rise" else "rise")):
        _settled(get(f"{t}_v{out.lower()}{w}"), edge, vout, f"{what}: point {t} ({p['comment']}), {out} after half period {w}")
    load_e = 0.5 * p["load"] * vout ** 2          # pJ
    d1, d2, t1, t2 = (get(f"{t}_{k}") * 1e9 for k in ("d1", "d2", "t1", "t2"))
    r = dict(cap_rise=-q[0] / vin * 1e12, cap_fall=q[1] / vin * 1e12)
    if p["first"] == "rise":
        r.update(cell_rise=d1, cell_fall=d2, rise_transition=t1, fall_transition=t2,
                 rise_power=e[0] - load_e, fall_power=e[1] - load_e)
    else:
        r.update(cell_fall=d1, cell_rise=d2, fall_transition=t1, rise_transition=t2,
                 fall_power=e[0] - load_e, rise_power=e[1] - load_e)
    _positive(r, t, what)
    return r


class NotSettled(LatchshiftError):
    """An output not within settled_tol of its rail at the end of its half period."""


def _settled(v: float, edge: str, vout: float, what: str) -> None:
    want = vout if edge == "rise" else 0.0
    if abs(v - want) > settings()["settled_tol"] * vout:
        raise NotSettled(f"{what}: not settled: {v:.4f} V, want {want} V")


def settle_start(cell: cells.Cell, corner_name: str) -> float:
    """The settle scale the cell's half periods start with at the corner: cell.toml settle_scale = {corner =
    k}, where a run at 1 was measured not to settle (k = settle_retry_factor: the run the retry would make,
    without the run at 1 before it), else 1."""
    k = cell.params.get("settle_scale", {})
    if not isinstance(k, dict) or any(not isinstance(v, (int, float)) or v < 1 for v in k.values()):
        raise LatchshiftError(f"{cell.folder / 'cell.toml'}: settle_scale must map corners to numbers >= 1")
    return float(k.get(corner_name, 1.0))


def _retry_settle(attempt, start: float = 1.0):
    """attempt(scale) with the half periods as the template sets them (times start); if an output has not
    settled, once more with them settle_retry_factor times longer (a slow cell waits longer; the settled test
    is the same). A start of settle_retry_factor or more is the longer run already: it is not retried."""
    factor = float(settings()["settle_retry_factor"])
    try:
        return attempt(start)
    except NotSettled:
        if start >= factor:
            raise
        return attempt(factor)


def _positive(r: dict, t: str, what: str) -> None:
    for k in DELAYS:
        if not r[k] > 0:
            raise LatchshiftError(f"{what}: non-positive {k} {r[k]} at point {t}")


def states(cell: cells.Cell, vin) -> list[dict]:
    """The DC states: every legal input code (complement pins at the inverse of their pins)."""
    out = []
    for code in cell.legal_codes():
        bits = [(name, code >> i & 1) for i, name in enumerate(cell.inputs)]
        out.append(dict(tag=f"s{code}", levels=[(name, _num(_lv(vin, name) if b else 0.0)) for name, b in bits],
                        when=state_when(cell.inputs, code), code=code))
    return out


def cap_point(tag: str, cell: cells.Cell, pin: str, slew: float, load: float, vin, scale: float = 1.0) -> dict:
    """A transient for the capacitance of an input with no arc (a switch's enable): it rises then falls
    (its complement pins the other way), the other free inputs at 0; only the charges are measured."""
    s = settings()
    ramp = _ramp(slew)
    half = ramp + _settle(cell, load, scale)
    td = s["start_ns"]
    tstep = _tstep(cell, slew, load)
    comp = cell.complements
    inverse = [n for n, q in comp.items() if q == pin] + ([comp[pin]] if pin in comp else [])
    alters = [f"alter CL{o} = {_num(load)}p" for o in cell.outputs]
    for p in cell.inputs:
        if p == pin:
            alters.append(_pulse(p, 0, _lv(vin, p), td, ramp, half - ramp, 2 * half))
        elif p in inverse:
            alters.append(_pulse(p, _lv(vin, p), 0, td, ramp, half - ramp, 2 * half))
        else:
            lv = _lv(vin, p) if p in comp else 0.0      # other complement pins at the inverse of their 0
            alters.append(_pulse(p, lv, lv, td, ramp, half - ramp, 2 * half))
    m: list = []
    _windows(tag, m, ((td, td + half), (td + half, td + 2 * half)), [pin], [])
    return dict(tag=tag, comment=f"{pin} capacitance, slew {_num(slew)} ns, load {_num(load)} pF", alters=alters,
                meas=m, tstep=_num(tstep), tstop=_num(td + 2 * half + 2 * tstep / 1000))


# ---------------------------------------------------------------- the configuration latch

LATCH_PINS = dict(enable="WL", data="BL", data_n="BLB", q="Q", qn="QN")


def _latch_pins(cell: cells.Cell) -> dict:
    """The latch's pins: the cfglatch's (enable WL, data BL, complement BLB, outputs Q, QN), or a cell.toml
    [latch] table (enable, data, q; data_n and qn optional), e.g. the pulsed LCFF (enable CKP,
    data D, Q), or a [flop] table (clock, data, q: a rising-edge flip-flop; its clock is `enable` here).
    data_n is always driven as the complement of data."""
    flop = "flop" in cell.params
    p = dict(LATCH_PINS) if cell.kind in LATCH_KINDS else {}
    p.update(cell.params.get("flop" if flop else "latch", {}))
    if flop:
        p["enable"] = p.pop("clock", None)
    p["flop"] = flop
    for k in ("data_n", "qn"):
        p.setdefault(k, None)
    missing = [k for k in ("enable", "data", "q") if not p.get(k)]
    if missing:
        raise LatchshiftError(f"{cell.folder / 'cell.toml'}: [{'flop' if flop else 'latch'}] lacks "
                              f"{', '.join('clock' if flop and k == 'enable' else k for k in missing)}")
    ins = [p["enable"], p["data"]] + ([p["data_n"]] if p["data_n"] else [])
    outs = [p["q"]] + ([p["qn"]] if p["qn"] else [])
    if sorted(cell.inputs) != sorted(ins) or sorted(cell.outputs) != sorted(outs):
        raise LatchshiftError(f"{cell.folder / 'cell.toml'}: a latch has inputs {ins} and outputs {outs}")
    return p


def latch_states(p: dict = LATCH_PINS) -> list[tuple[int, ...]]:
    """(enable, data, [data_n,] Q) of every state of the model: enable low holds either value under any
    data; enable high (with complementary data, where there is a data_n) holds Q = data. A flip-flop holds
    either value at either clock level under either data."""
    if p.get("flop"):
        return [(c, d, q) for c in (0, 1) for d in (0, 1) for q in (0, 1)]
    if p.get("data_n"):
        out = [(0, bl, blb, q) for bl in (0, 1) for blb in (0, 1) for q in (0, 1)]
        return out + [(1, bl, 1 - bl, bl) for bl in (0, 1)]
    return [(0, d, q) for d in (0, 1) for q in (0, 1)] + [(1, d, d) for d in (0, 1)]


def latch_state_names(p: dict = LATCH_PINS) -> list[str]:
    return [p["enable"], p["data"]] + ([p["data_n"]] if p.get("data_n") else []) + [p["q"]]


def latch_state_when(st, p: dict = LATCH_PINS) -> str:
    return "&".join(n if b else f"!{n}" for n, b in zip(latch_state_names(p), st))


def latch_leak_point(tag: str, cell: cells.Cell, st, vin: float, vout: float) -> dict:
    """Write Q (WL high at DC with BL = Q), then move WL and the bit lines to the state; supply currents
    latch_leak_settle_ns later. (WL, BL, BLB, Q, QN: the latch's enable, data, data_n, outputs.)"""
    s = settings()
    P = _latch_pins(cell)
    if P["data_n"]:
        wl, bl, blb, q = st
    else:
        (wl, bl, q), blb = st, None
    ramp = _ramp(s["slew_index"][0])
    td = s["start_ns"]
    big = 1000.0
    tb = td + ramp + s["settle_ns"] / 2
    tend = tb + ramp + s["latch_leak_settle_ns"]
    alters = [f"alter CL{o} = {_num(grid(cell)[1][0])}p" for o in cell.outputs]
    if P["flop"]:
        # the clock rises at td (capturing Q from the data, at Q since the start), then goes to its state
        tb = td + 2 * ramp + s["settle_ns"]
        alters.append(_pulse(P["enable"], 0, vin, td, ramp, big if wl else s["settle_ns"], 2 * big))
        tb += ramp + s["settle_ns"] / 2
        tend = tb + ramp + s["latch_leak_settle_ns"]
    else:
        alters.append(_pulse(P["enable"], vin, vin * wl, td, ramp, big, 2 * big))
    alters.append(_pulse(P["data"], vin * q, vin * bl, tb, ramp, big, 2 * big))
    if P["data_n"]:
        alters.append(_pulse(P["data_n"], vin * (1 - q), vin * blb, tb, ramp, big, 2 * big))
    tstep = _tstep(cell, s["slew_index"][0], 0)
    m = [f"{tag}_ih find i(VH) at={_num(tend)}n", f"{tag}_il find i(VL) at={_num(tend)}n",
         f"{tag}_vq find v({P['q']}) at={_num(tend)}n"]
    if P["qn"]:
        m.append(f"{tag}_vqn find v({P['qn']}) at={_num(tend)}n")
    when = latch_state_when(st, P)
    return dict(tag=tag, comment=f"leakage state {when}", alters=alters, meas=m,
                tstep=_num(tstep), tstop=_num(tend + 2 * tstep / 1000), when=when, q=q)


def latch_wl_point(tag: str, cell: cells.Cell, slew: float, load: float, vin: float, vout: float,
                   scale: float = 1.0) -> dict:
    """WL falls, the bit lines turn to 1, WL rises (writes 1: Q rises, QN falls), WL falls, the bit lines
    turn to 0, WL rises (writes 0). Q and QN carry the same load."""
    s = settings()
    P = _latch_pins(cell)
    if P["flop"]:
        return flop_clk_point(tag, cell, slew, load, vin, vout, scale)
    en, d, dn, q, qn = P["enable"], P["data"], P["data_n"], P["q"], P["qn"]
    ramp = _ramp(slew)
    td = s["start_ns"]
    low = ramp + s["settle_ns"]                    # WL low: the bit lines switch in its middle
    high = ramp + _settle(cell, load, scale)       # WL high: the write settles
    per = 2 * ramp + low + high
    tb = td + ramp + s["settle_ns"] / 2
    alters = [f"alter CL{o} = {_num(load)}p" for o in cell.outputs]
    alters.append(_pulse(en, vin, 0, td, ramp, low, per))
    alters.append(_pulse(d, 0, vin, tb, ramp, per - ramp, 2 * per))
    if dn:
        alters.append(_pulse(dn, vin, 0, tb, ramp, per - ramp, 2 * per))
    w1 = (td + ramp + low, td + per)
    w2 = (td + per + ramp + low, td + 2 * per)
    m = [f"{tag}_qr {_delay(en, 'rise', 1, vin, q, 'rise', 1, vout)}",
         f"{tag}_qf {_delay(en, 'rise', 2, vin, q, 'fall', 1, vout)}"]
    if qn:
        m += [f"{tag}_nf {_delay(en, 'rise', 1, vin, qn, 'fall', 1, vout)}",
              f"{tag}_nr {_delay(en, 'rise', 2, vin, qn, 'rise', 1, vout)}"]
    m += [f"{tag}_tqr {_trans(q, 'rise', vout)}", f"{tag}_tqf {_trans(q, 'fall', vout)}"]
    if qn:
        m += [f"{tag}_tnf {_trans(qn, 'fall', vout)}", f"{tag}_tnr {_trans(qn, 'rise', vout)}"]
    m.append(f"{tag}_qwlf integ i(V{en}) from={_num(td + per)}n to={_num(td + per + ramp + low)}n")
    # the bit lines' charge while WL is low (their own switching, the pass gates off)
    for src in [d] + ([dn] if dn else []):
        for w, a in ((1, td + ramp), (2, td + per + ramp)):
            m.append(f"{tag}_low{('v' + src).lower()}{w} integ i(V{src}) from={_num(a)}n to={_num(a + low)}n")
    _windows(tag, m, (w1, w2), [en], [q] + ([qn] if qn else []))
    tstep = _tstep(cell, slew, load)
    return dict(tag=tag, comment=f"WL -> Q/QN slew {_num(slew)} ns, load {_num(load)} pF on Q and QN", alters=alters,
                meas=m, tstep=_num(tstep), tstop=_num(td + 2 * per + 2 * tstep / 1000), slew=slew, load=load)


def flop_clk_point(tag: str, cell: cells.Cell, slew: float, load: float, vin: float, vout: float,
                   scale: float = 1.0) -> dict:
    """A flip-flop's clock -> Q: the clock, low at the start, rises three times; the first edge captures the
    data's 0 (the start state, whatever the DC solution left in the slave), the second a 1, the third a 0.
    The data changes early in the clock's low phases. Measured only after the first edge."""
    s = settings()
    P = _latch_pins(cell)
    en, d, q, qn = P["enable"], P["data"], P["q"], P["qn"]
    ramp = _ramp(slew)
    low = ramp + _settle(cell, load, scale)         # the master settles on the new data
    high = ramp + _settle(cell, load, scale)
    per = 2 * ramp + low + high
    t0 = s["start_ns"] + s["settle_ns"]             # first rising edge
    tb = t0 + 3 * ramp + high                       # the data rises early in the following low phase
    alters = [f"alter CL{o} = {_num(load)}p" for o in cell.outputs]
    alters.append(_pulse(en, 0, vin, t0, ramp, high, per))
    alters.append(_pulse(d, 0, vin, tb, ramp, per - ramp, 2 * per))
    after = lambda k: f"td={_num(t0 + k * per)}n"  # noqa: E731  edges of Q after clock edge k (0, 1, 2)
    dp = s["delay_pct"] / 100
    lo_, hi_ = s["slew_lower_pct"] / 100, s["slew_upper_pct"] / 100

    def tr(node, edge, k):
        a, b = (lo_, hi_) if edge == "rise" else (hi_, lo_)
        return (f"trig v({node}) val={_num(a * vout)} {after(k)} {edge}=1 "
                f"targ v({node}) val={_num(b * vout)} {after(k)} {edge}=1")

    def dl(k, node, edge):
        return (f"trig v({en}) val={_num(dp * vin)} rise={k + 1} "
                f"targ v({node}) val={_num(dp * vout)} {after(k)} {edge}=1")
    m = [f"{tag}_qr {dl(1, q, 'rise')}", f"{tag}_qf {dl(2, q, 'fall')}",
         f"{tag}_tqr {tr(q, 'rise', 1)}", f"{tag}_tqf {tr(q, 'fall', 2)}"]
    if qn:
        m += [f"{tag}_nf {dl(1, qn, 'fall')}", f"{tag}_nr {dl(2, qn, 'rise')}",
              f"{tag}_tnf {tr(qn, 'fall', 1)}", f"{tag}_tnr {tr(qn, 'rise', 2)}"]
    fall1 = t0 + per + ramp + high                  # the clock's fall after the second edge
    m.append(f"{tag}_qwlf integ i(V{en}) from={_num(fall1)}n to={_num(fall1 + ramp + low)}n")
    # the data's charge in the low phases (it rises in the first, after edge 0, and falls in the second)
    for w, a in ((1, t0 + ramp + high), (2, fall1)):
        m.append(f"{tag}_lowv{d.lower()}{w} integ i(V{d}) from={_num(a)}n to={_num(a + ramp + low)}n")
    w1 = (t0 + per, fall1)                          # the clock's rise and high phase: writes 1
    w2 = (t0 + 2 * per, t0 + 2 * per + ramp + high)  # writes 0
    _windows(tag, m, (w1, w2), [en], [q] + ([qn] if qn else []))
    tstep = _tstep(cell, slew, load)
    return dict(tag=tag, comment=f"{en} -> {q} (flip-flop) slew {_num(slew)} ns, load {_num(load)} pF",
                alters=alters, meas=m, tstep=_num(tstep), tstop=_num(w2[1] + 2 * tstep / 1000), slew=slew, load=load)


def latch_bl_point(tag: str, cell: cells.Cell, slew: float, load: float, vin: float, vout: float,
                   scale: float = 1.0) -> dict:
    """WL high (transparent): BL rises and BLB falls together, then back."""
    s = settings()
    P = _latch_pins(cell)
    en, d, dn, q, qn = P["enable"], P["data"], P["data_n"], P["q"], P["qn"]
    ramp = _ramp(slew)
    half = ramp + _settle(cell, load, scale)
    td = s["start_ns"]
    alters = [f"alter CL{o} = {_num(load)}p" for o in cell.outputs]
    alters.append(_pulse(en, vin, vin, td, ramp, half - ramp, 2 * half))
    alters.append(_pulse(d, 0, vin, td, ramp, half - ramp, 2 * half))
    if dn:
        alters.append(_pulse(dn, vin, 0, td, ramp, half - ramp, 2 * half))
    m = [f"{tag}_qr {_delay(d, 'rise', 1, vin, q, 'rise', 1, vout)}",
         f"{tag}_qf {_delay(d, 'fall', 1, vin, q, 'fall', 1, vout)}"]
    if qn:
        m += [f"{tag}_nf {_delay(d, 'rise', 1, vin, qn, 'fall', 1, vout)}",
              f"{tag}_nr {_delay(d, 'fall', 1, vin, qn, 'rise', 1, vout)}"]
    m += [f"{tag}_tqr {_trans(q, 'rise', vout)}", f"{tag}_tqf {_trans(q, 'fall', vout)}"]
    if qn:
        m += [f"{tag}_tnf {_trans(qn, 'fall', vout)}", f"{tag}_tnr {_trans(qn, 'rise', vout)}"]
    _windows(tag, m, ((td, td + half), (td + half, td + 2 * half)), [d] + ([dn] if dn else []),
             [q] + ([qn] if qn else []))
    tstep = _tstep(cell, slew, load)
    return dict(tag=tag, comment=f"BL/BLB -> Q/QN (WL high) slew {_num(slew)} ns, load {_num(load)} pF on Q and QN",
                alters=alters, meas=m, tstep=_num(tstep), tstop=_num(td + 2 * half + 2 * tstep / 1000),
                slew=slew, load=load)


def _latch_results(cell: cells.Cell, p: dict, get, c: dict, vin: float, vout: float, what: str, pin: str) -> dict:
    """Q and QN tables of one latch point (pin WL or BL); energy of each write event, both outputs' load
    energy removed; input charge per input."""
    t = p["tag"]
    P = _latch_pins(cell)
    en, d, dn, qp, qnp = P["enable"], P["data"], P["data_n"], P["q"], P["qn"]
    for w, (q_edge, qn_edge) in ((1, ("rise", "fall")), (2, ("fall", "rise"))):
        _settled(get(f"{t}_v{qp.lower()}{w}"), q_edge, vout, f"{what}: point {t} ({p['comment']}), {qp} after half period {w}")
        if qnp:
            _settled(get(f"{t}_v{qnp.lower()}{w}"), qn_edge, vout,
                     f"{what}: point {t} ({p['comment']}), {qnp} after half period {w}")
    e = [-(c["vddh"] * get(f"{t}_qvh{w}") + c["vddl"] * get(f"{t}_qvl{w}")) * 1e12 for w in (1, 2)]
    load_e = len(cell.outputs) * 0.5 * p["load"] * vout ** 2
    v = {k: get(f"{t}_{k}") * 1e9 for k in ("qr", "qf", "tqr", "tqf") + (("nf", "nr", "tnf", "tnr") if qnp else ())}
    q = dict(cell_rise=v["qr"], cell_fall=v["qf"], rise_transition=v["tqr"], fall_transition=v["tqf"],
             rise_power=e[0] - load_e, fall_power=e[1] - load_e)
    _positive(q, t, what)
    out = {qp: q}
    if qnp:
        out[qnp] = dict(cell_rise=v["nr"], cell_fall=v["nf"], rise_transition=v["tnr"], fall_transition=v["tnf"])
        _positive(out[qnp], t, what)
    caps = {}
    if pin == en:     # WL: while it writes; BL rises in the first low phase, BLB in the second
        caps[en] = dict(rise=-get(f"{t}_qv{en.lower()}1") / vin * 1e12, fall=get(f"{t}_qwlf") / vin * 1e12)
        caps[d] = dict(rise=-get(f"{t}_lowv{d.lower()}1") / vin * 1e12, fall=get(f"{t}_lowv{d.lower()}2") / vin * 1e12)
        if dn:
            caps[dn] = dict(rise=-get(f"{t}_lowv{dn.lower()}2") / vin * 1e12,
                            fall=get(f"{t}_lowv{dn.lower()}1") / vin * 1e12)
    out["caps"] = caps
    return out


def _vector_alter(src: str, vals: list[str]) -> list[str]:
    """A PULSE whose values are ngspice expressions (seconds and volts) of the bisection variable x."""
    v = f"pv{src.lower()}"
    return [f"let {v} = vector({len(vals)})"] + [f"let {v}[{k}] = {e}" for k, e in enumerate(vals)] + \
        [f"alter @V{src}[pulse] = {v}"]


XP, XN = "((x + abs(x)) / 2)", "((abs(x) - x) / 2)"      # max(x, 0), max(-x, 0) in ngspice's expressions


def _search(tag: str, cell: cells.Cell, kind: str, edge: str, wl_slew: float, d_slew: float, load: float,
            vin: float, vout: float, lo: float | None = None, near: str | None = None) -> dict:
    """One bisection of x (ns) on the extracted latch; the run passes when Q ends on the written (setup,
    width) or kept (hold) value.
    setup: Q holds !v; the bit lines turn to v x ns before WL's 50 % falling point (edge 'rise': v = 1).
    hold: Q holds !v; the bit lines turn to v, are written, then turn back to !v x ns after WL's 50 %
          falling point (edge: the direction of that late change; the kept value v is its opposite).
    width: Q holds !v; WL low, the bit lines turn to v, WL pulses high for x ns between its 50 % points
          (edge 'rise': v = 1); the narrowest full-swing pulse (a triangle, x = the ramp) is the lower end.
    near: the tag of an earlier search of the same deck (a neighbouring grid point): the bisection starts within
    constraint_near_ns of its result, and takes the whole range [lo, hi] if that bracket does not hold the
    boundary (its lower end passes or its upper end fails). It ends when the bracket is bisect_resolution_ps
    narrow, either way."""
    s = settings()
    dp = s["delay_pct"] / 100
    B = s["constraint_search_ns"]
    rw, rd = _ramp(wl_slew), _ramp(d_slew)
    td = s["start_ns"]
    settle = _settle(cell, load)
    big = 1000.0
    up = edge == "rise"
    frac = dp if up else 1 - dp                       # fraction of the data ramp before its 50 % point
    e = lambda x: f"({x})*1e-9"                       # noqa: E731  ns expression -> seconds
    P = _latch_pins(cell)
    pre = None
    if P["flop"]:
        # a flip-flop: the clock is the sum of two sources in series, V<clock>_PRE (its first pulse: with
        # the data at !v since the start it writes Q = !v, whatever the DC solution left in the slave) and
        # V<clock> (the edge or pulse under test, after the first pulse is over)
        pre = [_num(0), _num(vin), e(_num(td)), e(_num(rw)), e(_num(rw)), e(_num(settle)), e(_num(2 * big))]
        ta = td + 2 * rw + settle                      # the first pulse is over
        if kind == "setup":
            v = 1 if up else 0
            # the clock's 50 % rising point: the data edge (x before it) no earlier than settle after the first
            # pulse (as at x = B), nothing before it but the settled state
            t50 = f"{_num(ta + settle + rd + dp * rw)} + {XP}"
            # Q read as long after the clock edge as before (a flip-flop near its setup time resolves slowly: an
            # earlier read moves the boundary)
            tend = f"{t50} + {_num(B + rd + rw + settle)}"
            wl = [_num(0), _num(vin), e(f"{t50} - {_num(dp * rw)}"), e(_num(rw)), e(_num(rw)), e(_num(big)),
                  e(_num(2 * big))]
            tb = e(f"{t50} - {_num(frac * rd)} - x")
            bl = [_num(vin * (1 - v)), _num(vin * v), tb, e(_num(rd)), e(_num(rd)), e(_num(big)), e(_num(2 * big))]
            lo = -B if lo is None else lo
            hi = B
        elif kind == "hold":
            v = 0 if up else 1
            # the data written for settle + B + x before the edge, as the search began (a flip-flop's master is
            # not fully settled after settle alone: a shorter lead moved its hold by up to 5 ps)
            t50 = _num(ta + rd + settle + B)
            tend = f"{t50} + {_num(B + rd + rw + settle)}"
            wl = [_num(0), _num(vin), e(f"{t50} - {_num(dp * rw)}"), e(_num(rw)), e(_num(rw)), e(_num(big)),
                  e(_num(2 * big))]
            pw = e(f"{t50} - {_num(frac * rd + ta + rd)} + x")
            bl = [_num(vin * (1 - v)), _num(vin * v), e(_num(ta)), e(_num(rd)), e(_num(rd)), pw, e(_num(2 * big))]
            lo = -B if lo is None else lo
            hi = B
        elif kind == "width":
            v = 1 if up else 0
            d_slew = s["slew_index"][0]
            rd = _ramp(d_slew)
            low = s["settle_ns"] + rd + settle         # clock low after the first pulse: the data turns to v
            tr_ = ta + low
            # the pulse under test: x ns between its 50 % points (PW = x - 2 (1 - dp) rw)
            wl = [_num(0), _num(vin), e(_num(tr_)), e(_num(rw)), e(_num(rw)), e(f"x - {_num(2 * (1 - dp) * rw)}"),
                  e(_num(2 * big))]
            bl = [_num(vin * (1 - v)), _num(vin * v), e(_num(ta + s["settle_ns"] / 2)), e(_num(rd)), e(_num(rd)),
                  e(_num(big)), e(_num(2 * big))]
            lo = 2 * (1 - dp) * rw if lo is None else lo
            hi = lo + B
            tend = _num(tr_ + 2 * rw + hi + settle)     # Q read after the widest pulse is over
        else:
            raise LatchshiftError(f"unknown constraint '{kind}'")
    elif kind == "setup":
        v = 1 if up else 0
        t50 = f"{_num(td + rd + (1 - dp) * rw)} + {XP}"     # WL's 50 % falling point
        tend = f"{t50} + {XN} + {_num(rd + rw + settle)}"
        wl = [_num(vin), "0", e(f"{t50} - {_num((1 - dp) * rw)}"), e(_num(rw)), e(_num(rw)), e(_num(big)),
              e(_num(2 * big))]
        tb = e(f"{t50} - {_num(frac * rd)} - x")
        bl = [_num(vin * (1 - v)), _num(vin * v), tb, e(_num(rd)), e(_num(rd)), e(_num(big)), e(_num(2 * big))]
        lo = -B if lo is None else lo
        hi = B
    elif kind == "hold":
        v = 0 if up else 1                             # kept value: opposite of the late change
        t50 = f"{_num(td + rd + settle)} + {XN}"       # the bit lines at v for settle (x >= 0: + x) before it
        tend = f"{t50} + {XP} + {_num(rd + rw + settle)}"
        wl = [_num(vin), "0", e(f"{t50} - {_num((1 - dp) * rw)}"), e(_num(rw)), e(_num(rw)), e(_num(big)),
              e(_num(2 * big))]
        # BL: from !v to v at td (written before WL falls), back to !v with its 50 % point at t50 + x
        pw = e(f"{t50} - {_num(frac * rd + td + rd)} + x")
        bl = [_num(vin * (1 - v)), _num(vin * v), e(_num(td)), e(_num(rd)), e(_num(rd)), pw, e(_num(2 * big))]
        lo = -B if lo is None else lo
        hi = B
    elif kind == "width":
        v = 1 if up else 0
        d_slew = s["slew_index"][0]                    # the bit lines settle long before the pulse
        rd = _ramp(d_slew)
        low = s["settle_ns"] + rd + settle             # WL low before (bit lines switch) and after the pulse
        # WL: vin -> 0 at td, low for `low`, rises; PER = x + low + 2 dp rw puts the next fall x after the rise
        wl = [_num(vin), "0", e(_num(td)), e(_num(rw)), e(_num(rw)), e(_num(low)), e(f"x + {_num(low + 2 * dp * rw)}")]
        tb = td + rw + s["settle_ns"] / 2
        bl = [_num(vin * (1 - v)), _num(vin * v), e(_num(tb)), e(_num(rd)), e(_num(rd)), e(_num(big)), e(_num(2 * big))]
        lo = 2 * (1 - dp) * rw if lo is None else lo
        hi = lo + B
        # Q is read just before WL would rise again (x after the rise, then low), the next rise comes x + low
        # + 2 dp rw after the first fall
        tend = f"{_num(td + low + 2 * dp * rw + rw + low - 0.01)} + x"
    else:
        raise LatchshiftError(f"unknown constraint '{kind}'")
    alters = [f"alter CL{o} = {_num(load)}p" for o in cell.outputs]
    alters += _vector_alter(P["enable"], wl) + _vector_alter(P["data"], bl)
    if pre:
        alters += _vector_alter(f"{P['enable']}_PRE", pre)
    if P["data_n"]:
        alters += _vector_alter(P["data_n"], [bl[1], bl[0]] + bl[2:])
    tstep = _tstep(cell, max(wl_slew, d_slew), load)
    # the run lasts as long as this x needs: Q read at tq, the transient ends two steps later
    alters += [f"let tq = ({tend}) * 1e-9", f"let tstp = tq + {_num(2 * tstep)}e-12"]
    if near is not None and kind == "width":
        raise LatchshiftError(f"{cell.name}: a width search starts from its whole range (near = {near})")
    return dict(tag=tag, kind=kind, edge=edge, v=v, wl_slew=wl_slew, d_slew=d_slew, load=load,
                comment=f"{kind} {edge}: WL slew {_num(wl_slew)} ns, bit-line slew {_num(d_slew)} ns, load {_num(load)} pF",
                alters=alters, lo=_num(lo), hi=_num(hi), near=near, span=_num(s["constraint_near_ns"]),
                res=_num(s["bisect_resolution_ps"] / 1000), node=P["q"], high=bool(v),
                threshold=_num(vout / 2), tstep=_num(tstep))


def _search_results(searches: list[dict], get, what: str, log: Path) -> list[float]:
    out = []
    for s in searches:
        t = s["tag"]
        lo_ok, hi_ok = get(f"{t}_passlo"), get(f"{t}_passhi")
        if not hi_ok:
            raise LatchshiftError(f"{what}: {s['comment']}: fails even at x = {s['hi']} ns (search bound) ({log})")
        if lo_ok:
            if s["kind"] != "width":
                raise LatchshiftError(f"{what}: {s['comment']}: passes even at x = {s['lo']} ns (search bound) ({log})")
            out.append(float(s["lo"]))          # the narrowest full-swing pulse already writes
        else:
            out.append(get(f"{t}_hi"))          # the smallest x seen to pass
    return out


# ---------------------------------------------------------------- the pulse generator

def _pulse_pins(cell: cells.Cell) -> dict:
    """cell.toml [pulse]: clock (the input), out (the pulse, high after each rising clock edge), out_n (its
    complement, optional)."""
    p = dict(cell.params.get("pulse", {}))
    p.setdefault("out_n", None)
    missing = [k for k in ("clock", "out") if not p.get(k)]
    if missing:
        raise LatchshiftError(f"{cell.folder / 'cell.toml'}: [pulse] lacks {', '.join(missing)}")
    outs = [p["out"]] + ([p["out_n"]] if p["out_n"] else [])
    if cell.inputs != [p["clock"]] or sorted(cell.outputs) != sorted(outs):
        raise LatchshiftError(f"{cell.folder / 'cell.toml'}: a pulse generator has input {[p['clock']]} and outputs {outs}")
    return p


def pulse_point(tag: str, cell: cells.Cell, slew: float, load: float, vin: float, vout: float,
                scale: float = 1.0, loaded: str | None = None) -> dict:
    """The clock rises (the pulse goes up and comes down again within the half period), then falls. The
    output `loaded` (default: the pulse) carries the load, the other the grid's first load."""
    s = settings()
    P = _pulse_pins(cell)
    clk, o, on = P["clock"], P["out"], P["out_n"]
    loaded = loaded or o
    ramp = _ramp(slew)
    half = ramp + _settle(cell, load, scale)
    td = s["start_ns"]
    tstep = _tstep(cell, slew, load)
    t1, t2 = td + half, td + 2 * half
    base = grid(cell)[1][0]
    alters = [f"alter CL{x} = {_num(load if x == loaded else base)}p" for x in cell.outputs]
    alters.append(_pulse(clk, 0, vin, td, ramp, half - ramp, 2 * half))
    m = [f"{tag}_dr {_delay(clk, 'rise', 1, vin, o, 'rise', 1, vout)}",
         f"{tag}_df {_delay(clk, 'rise', 1, vin, o, 'fall', 1, vout)}",
         f"{tag}_tr {_trans(o, 'rise', vout)}", f"{tag}_tf {_trans(o, 'fall', vout)}",
         f"{tag}_pk max v({o}) from={_num(td)}n to={_num(t1)}n"]
    if on:
        m += [f"{tag}_nf {_delay(clk, 'rise', 1, vin, on, 'fall', 1, vout)}",
              f"{tag}_nr {_delay(clk, 'rise', 1, vin, on, 'rise', 1, vout)}",
              f"{tag}_tnf {_trans(on, 'fall', vout)}", f"{tag}_tnr {_trans(on, 'rise', vout)}",
              f"{tag}_nlo min v({on}) from={_num(td)}n to={_num(t1)}n"]
    _windows(tag, m, ((td, t1), (t1, t2)), [clk], cell.outputs)
    return dict(tag=tag, comment=f"{clk} -> {o} pulse, slew {_num(slew)} ns (ramp {_num(ramp)} ns), load {_num(load)} pF "
                f"on {loaded}", alters=alters, meas=m, tstep=_num(tstep), tstop=_num(t2 + 2 * tstep / 1000),
                slew=slew, load=load, loaded=loaded)


def _pulse_results(cell: cells.Cell, p: dict, get, c: dict, vin: float, vout: float, what: str) -> dict:
    """Delays from the clock's rising edge to both edges of the pulse (and of its complement); the pulse must
    reach its rail (settled_tol) and be back at rest at the end of both half periods. Energy: the internal
    energy of one whole clock cycle (both half periods, 1/2 C V^2 removed for each of the four output
    transitions), half of it charged to each edge of the pulse."""
    t = p["tag"]
    P = _pulse_pins(cell)
    o, on = P["out"], P["out_n"]
    tol = settings()["settled_tol"]
    if get(f"{t}_pk") < (1 - tol) * vout:
        raise NotSettled(f"{what}: point {t} ({p['comment']}): the pulse peaks at {get(f'{t}_pk'):.4f} V, below "
                         f"{(1 - tol) * vout:.4f} V")
    if on and get(f"{t}_nlo") > tol * vout:
        raise NotSettled(f"{what}: point {t} ({p['comment']}): {on} only falls to {get(f'{t}_nlo'):.4f} V")
    for w in (1, 2):
        _settled(get(f"{t}_v{o.lower()}{w}"), "fall", vout, f"{what}: point {t} ({p['comment']}), {o} after half period {w}")
        if on:
            _settled(get(f"{t}_v{on.lower()}{w}"), "rise", vout, f"{what}: point {t} ({p['comment']}), {on} after half period {w}")
    e = sum(-(c["vddh"] * get(f"{t}_qvh{w}") + c["vddl"] * get(f"{t}_qvl{w}")) * 1e12 for w in (1, 2))
    base = grid(cell)[1][0]
    e -= sum(2 * 0.5 * (p["load"] if x == p["loaded"] else base) * vout ** 2 for x in cell.outputs)
    q = [get(f"{t}_qv{P['clock'].lower()}{w}") for w in (1, 2)]
    out = {o: dict(cell_rise=get(f"{t}_dr") * 1e9, cell_fall=get(f"{t}_df") * 1e9, rise_transition=get(f"{t}_tr") * 1e9,
                   fall_transition=get(f"{t}_tf") * 1e9, rise_power=e / 2, fall_power=e / 2),
           "width": (get(f"{t}_df") - get(f"{t}_dr")) * 1e9,
           "cap": dict(rise=-q[0] / vin * 1e12, fall=q[1] / vin * 1e12)}
    _positive(out[o], t, what)
    if on:
        out[on] = dict(cell_rise=get(f"{t}_nr") * 1e9, cell_fall=get(f"{t}_nf") * 1e9,
                       rise_transition=get(f"{t}_tnr") * 1e9, fall_transition=get(f"{t}_tnf") * 1e9)
        _positive(out[on], t, what)
    return out


def _compute_pulse(cell: cells.Cell, b: _Bench, result: dict) -> None:
    P = _pulse_pins(cell)
    slews, loads = grid(cell)
    ci, cj = settings()["pin_cap_point"]
    sts = states(cell, b.vin)

    def attempt(scale):
        # the pulse output's tables with the load on it; its complement's with the load on the complement
        # the pulse output carries the load; its complement (checked to reach ground in every point, at the
        # grid's first load) gets no timing tables: its low pulse is as short as the pulse and reaches ground
        # only under a few fF, so it serves the generator's own driver and the PPR comparison design only
        pts = [pulse_point(f"p{k}", cell, sl, ld, b.vin, b.vout, scale)
               for k, (sl, ld) in enumerate((sl, ld) for sl in slews for ld in loads)]
        get, log = b.run("char", states=sts, points=pts)
        if "Timestep too small" in log.read_text():
            # ngspice can abort on the clock's falling-edge breakpoint ("timestep too small", seen at ss
            # with a 1.6 ps print step); the same points once more with a 1.25 x longer print step
            for p in pts:
                p["tstep"] = _num(float(p["tstep"]) * 1.25)
            get, log = b.run("char_step", states=sts, points=pts)
        leak = _comb_leakage(b, get, sts, log)
        res = [_pulse_results(cell, p, get, b.c, b.vin, b.vout, f"{b.what} ({log})") for p in pts]
        return leak, res, scale

    leak, res, scale = _retry_settle(attempt, settle_start(cell, b.corner_name))
    at = res[ci * len(loads) + cj]

    def tabs(out, keys):
        return _tables([r[out] for r in res], keys, len(loads), len(slews))
    arcs = [dict(pin=P["clock"], out=P["out"], sense="non_unate", type="rising_edge", when=None,
                 tables=tabs(P["out"], DELAYS + POWERS))]
    result.update(slews=slews, loads=loads, arcs=arcs, leakage=leak, settle_scale=scale, pulse=P,
                  pulse_width=[[res[i * len(loads) + j]["width"] for j in range(len(loads))] for i in range(len(slews))],
                  pin_cap={P["clock"]: dict(at["cap"], at=dict(slew=slews[ci], load=loads[cj]))},
                  functions={})


# ---------------------------------------------------------------- running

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


class _Bench:
    """The extracted cell at a corner, ready for decks."""

    def __init__(self, cell: cells.Cell, corner_name: str, d: Path, what: str):
        from .simulate import port_map
        from .verify import cell_gds, extract
        self.cell, self.corner_name, self.d, self.what = cell, corner_name, d, what
        self.c = corner(corner_name)
        gds = cell_gds(cell.name, d)
        _, pex = extract(gds, cell.name, d, what)
        self.netlist = canonical_netlist(pex, d / f"{cell.name}.char.spice")
        self.ports = port_map(cell, self.netlist)
        self.vin, self.vout = levels(cell, self.c)
        if method(cell) == "comb":    # per-pin levels (pin_supply)
            self.vin = pin_levels(cell, self.c)

    def run(self, name: str, states=(), points=(), searches=()):
        """Render and run one deck; a getter for its measurements and the log path."""
        s = settings()
        c = self.c
        deck = render("char_cell.spice.j2", self.d / f"{name}.spice", cell=self.cell.name, corner=self.corner_name,
                      modellib=model_lib(c["model"]), model=c["model"], netlist=self.netlist, temp=c["temp"], vddh=c["vddh"],
                      vddl=c["vddl"], vin=max(self.vin.values()) if isinstance(self.vin, dict) else self.vin,
                      vout=self.vout, ports=self.ports, inputs=self.cell.inputs,
                      pre=[_latch_pins(self.cell)["enable"]] if method(self.cell) == "latch"
                      and _latch_pins(self.cell)["flop"] else [],
                      outputs=self.cell.outputs, states=list(states), points=list(points), searches=list(searches),
                      delay_pct=s["delay_pct"], lo_pct=s["slew_lower_pct"], hi_pct=s["slew_upper_pct"])
        log = self.d / f"{name}.log"
        m = _measures(run(["ngspice", "-b", str(deck)], self.d, log, self.what, timeout=1800,
                          err_log=self.d / f"{name}.err"))

        def get(key: str) -> float:
            k = key.lower()
            if k not in m:
                raise LatchshiftError(f"{self.what}: ngspice gave no '{key}' ({log})")
            return m[k]
        return get, log


def _comb_leakage(b: _Bench, get, sts, log) -> list[dict]:
    c, cell, vout = b.c, b.cell, b.vout
    leak = []
    for st in sts:
        for o, bit in expected_level(cell, st["code"]).items():
            if bit == "z":            # an open switch's side: no level to check
                continue
            v = get(f"{st['tag']}_v{o}")
            if abs(v - bit * vout) > settings()["settled_tol"] * vout:
                raise LatchshiftError(f"{b.what}: DC state {st['when'] or 'of the tie cell'}: {o} = {v:.4f} V, "
                                      f"the truth table wants {bit * vout} V ({log})")
        p = -(c["vddh"] * get(f"{st['tag']}_ih") + c["vddl"] * get(f"{st['tag']}_il"))
        leak.append(dict(when=st["when"], nw=p * 1e9))
    return leak


def _tables(res: list[dict], keys, n2: int, n1: int) -> dict:
    return {k: [[res[i * n2 + j][k] for j in range(n2)] for i in range(n1)] for k in keys if k in res[0]}


def _compute_comb(cell: cells.Cell, b: _Bench, result: dict) -> None:
    arcs = cell_arcs(cell)
    enables = enable_pins(cell)
    missing = [p for p in cell.inputs if p not in {a["pin"] for a in arcs} and p not in enables]
    if missing:
        raise LatchshiftError(f"{b.what}: inputs {missing} change no output in the truth table")
    slews, loads = grid(cell)
    n = len(slews) * len(loads)
    ci, cj = settings()["pin_cap_point"]
    sts = states(cell, b.vin)

    def attempt(scale):
        pts = []
        for k, arc in enumerate(arcs):
            pts += [comb_point(f"a{k}p{j}", cell, arc, sl, ld, b.vin, b.vout, scale)
                    for j, (sl, ld) in enumerate((sl, ld) for sl in slews for ld in loads)]
        cps = [cap_point(f"e{k}", cell, p, slews[ci], loads[cj], b.vin, scale) for k, p in enumerate(enables)]
        get, log = b.run("char", states=sts, points=pts + cps)
        leak = _comb_leakage(b, get, sts, log)
        caps, out_arcs = {}, []
        for k, arc in enumerate(arcs):
            res = [_comb_results(cell, arc, p, get, b.c, b.vin, b.vout, f"{b.what} ({log})")
                   for p in pts[k * n:(k + 1) * n]]
            a = dict(arc)
            a["tables"] = _tables(res, DELAYS + POWERS, len(loads), len(slews))
            out_arcs.append(a)
            if arc["pin"] not in caps:
                at = res[ci * len(loads) + cj]
                caps[arc["pin"]] = dict(rise=at["cap_rise"], fall=at["cap_fall"],
                                        at=dict(slew=slews[ci], load=loads[cj]))
        for p, cp in zip(enables, cps):
            v = _lv(b.vin, p)
            q = [get(f"{cp['tag']}_qv{p.lower()}{w}") for w in (1, 2)]
            caps[p] = dict(rise=-q[0] / v * 1e12, fall=q[1] / v * 1e12, at=dict(slew=slews[ci], load=loads[cj]))
            if not (caps[p]["rise"] > 0 and caps[p]["fall"] > 0):
                raise LatchshiftError(f"{b.what}: non-positive capacitance of {p} ({log})")
        return dict(leakage=leak, arcs=out_arcs, pin_cap=caps, settle_scale=scale)

    result.update(_retry_settle(attempt, settle_start(cell, b.corner_name)))
    result.update(slews=slews, loads=loads, functions={o: liberty_function(cell, o) for o in cell.outputs},
                  three_state={o: liberty_expr(e) for o, e in three_states(cell).items()},
                  pin_supply={p: cell.pin_supply(p) for p in cell.inputs + cell.outputs})


def _latch_constraints(cell: cells.Cell, b: _Bench, wl_slews: list[float], d_slews: list[float], load: float,
                       kinds=("setup", "hold", "width")) -> dict:
    """Bisected setup / hold (per WL slew x bit-line slew, per edge) and width (per WL slew, worst of the
    two written values), one deck per kind and edge, run in parallel."""
    decks = {}
    for kind in kinds:
        for edge in ("rise", "fall"):
            ss = []
            for i, ws in enumerate(wl_slews):
                for j, ds in enumerate(d_slews if kind != "width" else [d_slews[0]]):
                    # setup and hold start near the grid point one WL slew before (the first row: one bit-line
                    # slew before), whose result is close; width and the first point search the whole range
                    near = None if kind == "width" or i == j == 0 else \
                        f"{kind[0]}{edge[0]}{i - 1}_{j}" if i else f"{kind[0]}{edge[0]}0_{j - 1}"
                    ss.append(_search(f"{kind[0]}{edge[0]}{i}_{j}", cell, kind, edge, ws, ds, load, b.vin, b.vout,
                                      near=near))
            decks[(kind, edge)] = ss

    def one(key):
        get, log = b.run(f"char_{key[0]}_{key[1]}", searches=decks[key])
        return key, _search_results(decks[key], get, b.what, log)

    found = {}
    with ThreadPoolExecutor(max_workers=len(decks)) as ex:
        for key, vals in ex.map(one, list(decks)):
            found[key[0]] = found.get(key[0], []) + list(zip(decks[key], vals))
    out = {}
    for kind, pairs in found.items():
        if kind == "width":
            byslew = {}
            for s_, v in pairs:
                byslew.setdefault(s_["wl_slew"], []).append((v, v == float(s_["lo"])))
            out[kind] = dict(index_1=wl_slews, values=[max(v for v, _ in byslew[w]) for w in wl_slews],
                             ramp_limited=[all(lim for _, lim in byslew[w]) for w in wl_slews])
        else:
            tab = {}
            for s_, v in pairs:
                tab.setdefault(s_["edge"], {})[(s_["wl_slew"], s_["d_slew"])] = v
            out[kind] = dict(index_1=wl_slews, index_2=d_slews,
                             **{f"{e}_constraint": [[tab[e][(w, dd)] for dd in d_slews] for w in wl_slews]
                                for e in ("rise", "fall")})
    return out


def _compute_latch(cell: cells.Cell, b: _Bench, result: dict) -> None:
    P = _latch_pins(cell)
    en, d, dn, qp, qnp = P["enable"], P["data"], P["data_n"], P["q"], P["qn"]
    slews, loads = grid(cell)
    leak_pts = [latch_leak_point(f"l{k}", cell, st, b.vin, b.vout) for k, st in enumerate(latch_states(P))]
    cs, cload = constraint_grid(cell)
    c = b.c

    def attempt(scale):
        wl_pts = [latch_wl_point(f"w{k}", cell, sl, ld, b.vin, b.vout, scale)
                  for k, (sl, ld) in enumerate((sl, ld) for sl in slews for ld in loads)]
        bl_pts = [] if P["flop"] else [latch_bl_point(f"b{k}", cell, sl, ld, b.vin, b.vout, scale)
                                       for k, (sl, ld) in enumerate((sl, ld) for sl in slews for ld in loads)]
        get, log = b.run("char", points=leak_pts + wl_pts + bl_pts)
        what = f"{b.what} ({log})"
        leak = []
        for p in leak_pts:
            _settled(get(f"{p['tag']}_vq"), "rise" if p["q"] else "fall", b.vout,
                     f"{what}: leakage state {p['when']}, {qp}")
            if qnp:
                _settled(get(f"{p['tag']}_vqn"), "fall" if p["q"] else "rise", b.vout,
                         f"{what}: leakage state {p['when']}, {qnp}")
            leak.append(dict(when=p["when"],
                             nw=-(c["vddh"] * get(f"{p['tag']}_ih") + c["vddl"] * get(f"{p['tag']}_il")) * 1e9))
        wl = [_latch_results(cell, p, get, c, b.vin, b.vout, what, en) for p in wl_pts]
        bl = [_latch_results(cell, p, get, c, b.vin, b.vout, what, d) for p in bl_pts]
        return leak, wl, bl, scale

    with ThreadPoolExecutor(max_workers=2) as ex:
        fa = ex.submit(_retry_settle, attempt, settle_start(cell, b.corner_name))
        fc = ex.submit(_latch_constraints, cell, b, cs, cs, cload)
        leak, wl, bl, scale = fa.result()
        cons = fc.result()
    ci, cj = settings()["pin_cap_point"]
    at = ci * len(loads) + cj
    caps = {pin: dict(cap, at=dict(slew=slews[ci], load=loads[cj])) for pin, cap in wl[at]["caps"].items()}

    def tabs(rows, out, keys):
        return _tables([r[out] for r in rows], keys, len(loads), len(slews))
    arcs = [dict(pin=en, out=qp, sense="non_unate", type="rising_edge", when=None, tables=tabs(wl, qp, DELAYS + POWERS))]
    if qnp:
        arcs.append(dict(pin=en, out=qnp, sense="non_unate", type="rising_edge", when=None, tables=tabs(wl, qnp, DELAYS)))
    if not P["flop"]:      # a latch is transparent: data -> Q arcs
        arcs.append(dict(pin=d, out=qp, sense="positive_unate", type="combinational", when=None,
                         tables=tabs(bl, qp, DELAYS + POWERS)))
    if qnp and not P["flop"]:
        arcs.append(dict(pin=d, out=qnp, sense="negative_unate", type="combinational", when=None,
                         tables=tabs(bl, qnp, DELAYS)))
    if dn:
        arcs.append(dict(pin=dn, out=qnp, sense="positive_unate", type="combinational", when=None,
                         tables=tabs(bl, qnp, DELAYS), pair=d))
        arcs.append(dict(pin=dn, out=qp, sense="negative_unate", type="combinational", when=None,
                         tables=tabs(bl, qp, DELAYS), pair=d))
    result.update(slews=slews, loads=loads, arcs=arcs, pin_cap=caps, leakage=leak, constraints=cons, settle_scale=scale,
                  constraint_load=cload, latch=dict(enable=en, data_in=d, data_n=dn, flop=P["flop"]),
                  functions={qp: "IQ", **({qnp: "IQN"} if qnp else {})})


def _compute(cell: cells.Cell, corner_name: str, key: str) -> dict:
    step = f"char_{corner_name}"
    d = workdir(cell_build(cell.name), step)
    what = f"{cell.name}: {step}"
    # a failure keeps the work folder (its log is named in the error) but writes no cache entry
    result = dict(cell=cell.name, corner=corner_name, key=key, kind=cell.kind, supply=cell.supply,
                  input_supply=cell.input_supply, method=method(cell))
    b = _Bench(cell, corner_name, d, what)
    m = method(cell)
    if m == "comb":
        _compute_comb(cell, b, result)
    elif m == "latch":
        _compute_latch(cell, b, result)
    elif m == "pulse":
        _compute_pulse(cell, b, result)
    else:
        sts = states(cell, b.vin)
        get, log = b.run("char", states=sts)
        result["leakage"] = _comb_leakage(b, get, sts, log)
    return result


def characterise(cell_name: str, corner_name: str) -> tuple[dict, bool]:
    """The cell's characterisation at the corner: (result, True if taken from the cache)."""
    cell = cells.get(cell_name)
    if method(cell) is None:
        raise LatchshiftError(f"{cell_name}: no characterisation method for kind '{cell.kind}'"
                              + (" with a step sequence" if "sequence" in cell.params else ""))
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
    # the long decks first (latch, then multi-input, then wide cells), so the short ones fill the gaps
    order = {"latch": 0, "pulse": 1, "comb": 1, "tie": 2, "physical": 2}
    tasks.sort(key=lambda t: (order[method(cells.get(t[0]))], -len(cells.get(t[0]).inputs),
                              -fingers(cells.get(t[0])), t))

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


def resim_arc(cell: cells.Cell) -> dict:
    """The arc re-simulated off the grid: a combinational cell's first arc (first input to first output),
    the latch's WL -> Q."""
    m = method(cell)
    if m == "comb":
        return cell_arcs(cell)[0]
    if m == "latch":
        P = _latch_pins(cell)
        return dict(pin=P["enable"], out=P["q"], sense="non_unate", type="rising_edge", when=None)
    if m == "pulse":
        P = _pulse_pins(cell)
        return dict(pin=P["clock"], out=P["out"], sense="non_unate", type="rising_edge", when=None)
    raise LatchshiftError(f"{cell.name}: no timing arc to re-simulate")


def _once(kind: str, cell_name: str, corner_name: str, params: dict, compute):
    """compute() once per inputs: its result kept beside the characterisation cache under the cell's
    inputs_key and params, so that make and make test (the table check and its damaged copy) never simulate
    the same point twice."""
    cell = cells.get(cell_name)
    corner(corner_name)
    h = hashlib.sha256(f"{inputs_key(cell, corner_name)}\n{json.dumps(params, sort_keys=True)}".encode()).hexdigest()
    d = CACHE / "once"
    d.mkdir(parents=True, exist_ok=True)
    path = d / f"{cell_name}__{corner_name}__{kind}__{h[:16]}.json"
    with open(path.with_suffix(".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if path.is_file():
            try:
                return json.loads(path.read_text())["result"]
            except (json.JSONDecodeError, KeyError):
                pass
        result = compute()
        tmp = path.with_suffix(f".tmp{os.getpid()}.{threading.get_ident()}")
        tmp.write_text(json.dumps({"params": params, "result": result}, sort_keys=True))
        os.replace(tmp, path)
        return result


def resimulate(cell_name: str, corner_name: str, slew: float, load: float, step: str = "") -> dict:
    """One extra transient of resim_arc at (slew ns, load pF), off the grid: delays and transitions in ns.
    step names the work folder (default resim_<corner>). Simulated once per inputs (_once)."""
    return _once("resim", cell_name, corner_name, {"slew": slew, "load": load},
                 lambda: _resimulate(cell_name, corner_name, slew, load, step))


def _resimulate(cell_name: str, corner_name: str, slew: float, load: float, step: str) -> dict:
    cell = cells.get(cell_name)
    arc = resim_arc(cell)
    corner(corner_name)
    step = step or f"resim_{corner_name}"
    d = workdir(cell_build(cell_name), step)
    what = f"{cell_name}: {step}"
    b = _Bench(cell, corner_name, d, what)

    def attempt(scale):
        if method(cell) == "comb":
            p = comb_point("r0", cell, arc, slew, load, b.vin, b.vout, scale)
            get, log = b.run("resim", points=[p])
            return _comb_results(cell, arc, p, get, b.c, b.vin, b.vout, f"{what} ({log})")
        if method(cell) == "pulse":
            p = pulse_point("r0", cell, slew, load, b.vin, b.vout, scale)
            get, log = b.run("resim", points=[p])
            return _pulse_results(cell, p, get, b.c, b.vin, b.vout, f"{what} ({log})")[arc["out"]]
        p = latch_wl_point("r0", cell, slew, load, b.vin, b.vout, scale)
        get, log = b.run("resim", points=[p])
        return _latch_results(cell, p, get, b.c, b.vin, b.vout, f"{what} ({log})", arc["pin"])[arc["out"]]
    return _retry_settle(attempt, settle_start(cell, corner_name))


def remeasure_constraints(cell_name: str, corner_name: str, wl_slew: float, d_slew: float, step: str = "") -> dict:
    """Setup, hold (both edges) and width of the latch bisected again at one (WL slew, bit-line slew) pair,
    off the constraint grid, at the tables' load: {setup: {rise, fall}, hold: {rise, fall}, width}. Measured
    once per inputs (_once)."""
    return _once("constraints", cell_name, corner_name, {"wl_slew": wl_slew, "d_slew": d_slew},
                 lambda: _remeasure_constraints(cell_name, corner_name, wl_slew, d_slew, step))


def _remeasure_constraints(cell_name: str, corner_name: str, wl_slew: float, d_slew: float, step: str) -> dict:
    cell = cells.get(cell_name)
    if method(cell) != "latch":
        raise LatchshiftError(f"{cell_name}: no constraints to re-measure")
    step = step or f"reconstraint_{corner_name}"
    d = workdir(cell_build(cell_name), step)
    b = _Bench(cell, corner_name, d, f"{cell_name}: {step}")
    _, load = constraint_grid(cell)
    r = _latch_constraints(cell, b, [wl_slew], [d_slew], load)
    out = {k: {e: r[k][f"{e}_constraint"][0][0] for e in ("rise", "fall")} for k in ("setup", "hold")}
    out["width"] = r["width"]["values"][0]
    return out


if __name__ == "__main__":
    try:
        characterise_all(sys.argv[1:] or list(template()["corners"]))
    except LatchshiftError as e:
        print(f"latchshift: error: {e}", file=sys.stderr)
        sys.exit(2)
