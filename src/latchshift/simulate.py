"""ngspice on the Magic-extracted netlist (with parasitic capacitance), judged by the Verilog model."""
from __future__ import annotations

import re
from pathlib import Path

from . import cells
from .config import LatchshiftError, cell_build, model_lib, template
from .tools import render, run, workdir
from .verify import Result, cell_gds, extract, subckt_ports

PERIOD = 4e-9       # one input vector per period
SLEW = 50e-12       # input ramp
SAMPLE = 0.25e-9    # outputs are read this long before the next vector
LOAD = "5f"         # output load for the truth-table run
RLOAD = "1meg"      # tie cells: 1 MOhm to the opposite rail (1.8 uA, far above any gate leakage)


def three_state_outputs(cell: cells.Cell) -> set[str]:
    """Outputs that cell.toml's three_state names (a switch's side: high-impedance while it is open)."""
    text = str(cell.params.get("three_state", ""))
    return {part.split("=", 1)[0].strip() for part in text.split(";") if "=" in part}


def model_outputs(cell: cells.Cell, codes: list[int], d: Path, unknown_until_defined: bool = False) -> list[dict]:
    """Drive the cell's Verilog model (Icarus Verilog) with the input steps; its outputs after each step.
    Input i of a step is bit i of its code. With unknown_until_defined (a step sequence), an output the model
    leaves 'x' in the leading steps (a flip-flop before its first clock edge) is None there: not compared;
    'x' after the output was once 0/1, or an output never defined, is an error. An output cell.toml names
    in three_state may be 'z' (the switch open): the row holds "z"."""
    ports = cell.inputs + cell.outputs
    tb = render("tb_truth.v.j2", d / "tb.v", cell=cell.name, inputs=cell.inputs, outputs=cell.outputs,
                ports=ports,
                vectors=[[code >> i & 1 for i in range(len(cell.inputs))] for code in codes])
    what = f"{cell.name}: verilog model"
    run(["iverilog", "-o", str(d / "tb.vvp"), str(tb), str(cell.verilog_path)], d, d / "iverilog.log", what)
    text = run(["vvp", "-n", str(d / "tb.vvp")], d, d / "vvp.log", what)
    rows, defined = [], set()
    tri = three_state_outputs(cell)
    for line in text.splitlines():
        if line.startswith("ROW"):
            outs = line.split(":", 1)[1].split()
            row = {}
            for o, v in zip(cell.outputs, outs):
                if v in ("0", "1"):
                    row[o] = int(v)
                    defined.add(o)
                elif unknown_until_defined and v == "x" and o not in defined:
                    row[o] = None
                elif v == "z" and o in tri:
                    row[o] = "z"
                else:
                    raise LatchshiftError(f"{what}: model gives '{line}' (not 0/1)")
            rows.append(row)
    if set(cell.outputs) - defined:
        raise LatchshiftError(f"{what}: the model never defines {sorted(set(cell.outputs) - defined)}")
    if len(rows) != len(codes):
        raise LatchshiftError(f"{what}: expected {len(codes)} steps from the model, got {len(rows)}")
    return rows


def steps(cell: cells.Cell) -> list[int]:
    """The input steps: the cell's own sequence (vectors of 0/1 in input order), or for a combinational
    cell every input combination (every legal one: complement pins at the inverse of their pins) and back
    to the first, so each output sees both edges where it has them."""
    seq = cell.params.get("sequence")
    if seq is None:
        codes = cell.legal_codes()
        return codes + codes[:1]
    codes = []
    legal = set(cell.legal_codes())
    for vec in seq:
        if len(vec) != len(cell.inputs) or set(vec) - {"0", "1"}:
            raise LatchshiftError(f"{cell.folder / 'cell.toml'}: sequence step '{vec}' is not "
                                  f"{len(cell.inputs)} bits for {cell.inputs}")
        code = sum(int(b) << i for i, b in enumerate(vec))
        if code not in legal:
            raise LatchshiftError(f"{cell.folder / 'cell.toml'}: sequence step '{vec}' breaks complements "
                                  f"{cell.complements}")
        codes.append(code)
    return codes


def pin_level(cell: cells.Cell, pin: str, cn: dict) -> float:
    """The high level of a pin at corner cn: its supply's voltage."""
    return cn["vddl"] if cell.pin_supply(pin) == "VDDL" else cn["vddh"]


def port_map(cell: cells.Cell, netlist: Path) -> list[str]:
    """Top-level nets for the extracted subckt's ports, in its order: bodies go to their rails."""
    known = set(cell.inputs + cell.outputs + ["VDDH", "VDDL", "VSS"])
    body = {"VPB": "VDDH", "VNB": "VSS"}
    nets = []
    for p in subckt_ports(netlist, cell.name):
        if p in body:
            nets.append(body[p])
        elif p in known:
            nets.append(p)
        else:
            raise LatchshiftError(f"{cell.name}: extracted port '{p}' is not a pin of the cell ({netlist})")
    missing = known - set(nets) - {"VDDL"}
    if missing:
        raise LatchshiftError(f"{cell.name}: extracted netlist lacks pins {sorted(missing)} ({netlist})")
    return nets


def measures(log: str) -> dict[str, float]:
    out = {}
    for m in re.finditer(r"^\s*([A-Za-z_][\w().]*)\s*=\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)", log, re.M | re.I):
        out[m.group(1).lower()] = float(m.group(2))
    return out


def simulate(cell_name: str, corner: str, netlist: Path | None = None, step: str = "") -> Result:
    """Check the extracted cell (or the given netlist) at a corner; step names the work folder."""
    cell = cells.get(cell_name)
    t = template()
    if corner not in t["corners"]:
        raise LatchshiftError(f"unknown corner '{corner}' (known: {', '.join(t['corners'])})")
    cn = t["corners"][corner]
    check = f"sim_{corner}"
    d = workdir(cell_build(cell_name), step or check)
    if netlist is None:
        gds = cell_gds(cell_name, d)
        _, netlist = extract(gds, cell_name, d, f"{cell_name}: {check}")
    ports = port_map(cell, netlist)
    common = dict(cell=cell_name, corner=corner, modellib=model_lib(cn["model"]), model=cn["model"], netlist=netlist,
                  temp=cn["temp"], vddh=cn["vddh"], vddl=cn["vddl"], ports=ports, outputs=cell.outputs)
    chk = t["checks"]
    vout = cn["vddl"] if cell.supply == "VDDL" else cn["vddh"]
    swing = chk["vddl_swing"] if cell.supply == "VDDL" else chk["vddh_swing"]
    what = f"{cell_name}: {check}"
    if cell.kind in ("tap", "fill"):
        deck = render("sim_dc.spice.j2", d / "dc.spice", purpose="supply currents at DC", load_to={},
                      rload=RLOAD, **common)
        m = measures(run(["ngspice", "-b", str(deck)], d, d / "ngspice.log", what))
        limit = chk["idle_current_max"]
        cur = {k: m.get(f"i({k})") for k in ("vh", "vl", "vs")}
        if any(v is None for v in cur.values()):
            raise LatchshiftError(f"{what}: ngspice printed no supply currents ({d / 'ngspice.log'})")
        ok = all(abs(v) < limit for v in cur.values())
        return Result(cell_name, check, ok, "supply currents " + ", ".join(f"{k}={v:.3g} A" for k, v in cur.items())
                      + f" (limit {limit:g} A)", d)
    seq = steps(cell)
    expected = model_outputs(cell, seq, d, unknown_until_defined="sequence" in cell.params)
    if not cell.inputs:   # tie cells: DC with a load to the opposite rail
        want = expected[0]
        load_to = {o: ("VSS" if v else "VDDH") for o, v in want.items()}
        deck = render("sim_dc.spice.j2", d / "dc.spice", purpose="tie output under load", load_to=load_to,
                      rload=RLOAD, **common)
        m = measures(run(["ngspice", "-b", str(deck)], d, d / "ngspice.log", what))
        fails, got = [], []
        for o, v in want.items():
            val = m.get(f"v({o.lower()})")
            if val is None:
                raise LatchshiftError(f"{what}: no DC value for {o} ({d / 'ngspice.log'})")
            got.append(f"{o}={val:.3f} V")
            if not (val >= swing * vout if v else val <= (1 - swing) * vout):
                fails.append(o)
        return Result(cell_name, check, not fails, f"{', '.join(got)} with {RLOAD} to the other rail"
                      + (f"; wrong: {fails}" if fails else ""), d)
    sources = []
    for i, name in enumerate(cell.inputs):
        vin = pin_level(cell, name, cn)
        pts, prev = [], None
        for k, code in enumerate(seq):
            level = vin if code >> i & 1 else 0.0
            t0 = k * PERIOD
            if prev is None:
                pts.append(f"0 {level}")
            elif level != prev:
                pts += [f"{t0:.4g} {prev}", f"{t0 + SLEW:.4g} {level}"]
            prev = level
        sources.append((name, " ".join(pts)))
    samples, expect, held = [], {}, {}
    for k, row in enumerate(expected):
        for o in cell.outputs:
            if row[o] == "z":      # an open switch: the output keeps the level it had (isolation)
                if o not in held:
                    continue
                row = dict(row, **{o: held[o]})
            held[o] = row[o]
            if row[o] is None:     # before the model's first defined value (a flip-flop's first edge)
                continue
            name = f"s{k}_{o}".lower()
            samples.append((name, o, f"{(k + 1) * PERIOD - SAMPLE:.4g}"))
            expect[name] = row[o]
    deck = render("sim_logic.spice.j2", d / "tran.spice", sources=sources, samples=samples, load=LOAD,
                  step="10p", tstop=f"{len(seq) * PERIOD:.4g}", **common)
    m = measures(run(["ngspice", "-b", str(deck)], d, d / "ngspice.log", what))
    fails, lo, hi = [], [], []
    for name, bit in expect.items():
        if name not in m:
            raise LatchshiftError(f"{what}: measurement {name} missing ({d / 'ngspice.log'})")
        v = m[name]
        (hi if bit else lo).append(v)
        if not (v >= swing * vout if bit else v <= (1 - swing) * vout):
            fails.append(f"{name}={v:.3f} (want {bit})")
    summary = (f"{len(expect)} samples vs the Verilog model; low max {max(lo, default=0):.3f} V, "
               f"high min {min(hi, default=vout):.3f} V of {vout} V")
    if fails:
        summary += "; wrong: " + ", ".join(fails[:4])
    return Result(cell_name, check, not fails, summary, d)
