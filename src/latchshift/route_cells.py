"""The routing cells' bench: lsc_swpass sizing, on-resistance and levels; reports/route_cells.md.

- sizing: a chain of [route] chain_hops switches of each candidate size (sizing_fingers; per finger the
  template's NMOS and PMOS row widths), every node loaded by the track wire, the other switches on the node
  (track_switch_terminals, open, same size) and the connection-box inputs (track_cb_terminals, open, one
  finger); a VDDL step in, the 50 % delay per hop, kit models (schematic level: the size is chosen
  before a layout exists);
- on-resistance of the extracted lsc_swpass (Magic, parasitic capacitance), closed (EN = VDDH, ENB = 0):
  DC, A and B ron_dv apart around each of ron_points x VDDL and around VDDH; and the effective switching
  resistance, the slope of the A -> B delay between the two reff_loads_ff loads on B over ln 2;
- levels: a VDDL and a VDDH pulse driven into A reach B, and driven into B reach A, within the library's
  swing limits (the switch is bidirectional; the PMOS on the VDDH nwell passes VDDH);
- the delays of lsc_swpass and lsc_cbmux4l at the datasheet point, from our Liberty files.

Run: python -m latchshift.route_cells [sizing|ron|levels|report]   (report: all, writes the report)
"""
from __future__ import annotations

import math
import re
import sys
from pathlib import Path

from . import cells
from .config import ROOT, LatchshiftError, cell_build, model_lib, template
from .simulate import port_map
from .tools import render, run, workdir
from .verify import cell_gds, extract

SWITCH = "lsc_swpass"
MUX = "lsc_cbmux4l"


def route() -> dict:
    r = template().get("route")
    if not isinstance(r, dict):
        raise LatchshiftError("tech/template.toml: no [route] table")
    return r


def _measures(log: str) -> dict[str, float]:
    return {m.group(1).lower(): float(m.group(2)) for m in
            re.finditer(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)", log, re.M | re.I)}


def _get(m: dict, key: str, what: str, log: Path) -> float:
    if key.lower() not in m:
        raise LatchshiftError(f"{what}: ngspice gave no '{key}' ({log})")
    return m[key.lower()]


def _models() -> tuple[str, str, float]:
    """NMOS / PMOS model and gate length of the switch, read from its CDL."""
    sub = cells.get(SWITCH).netlist()
    n = {d.model for d in sub.devices if d.kind == "n"}
    p = {d.model for d in sub.devices if d.kind == "p"}
    ls = {d.l for d in sub.devices}
    if len(n) != 1 or len(p) != 1 or len(ls) != 1:
        raise LatchshiftError(f"{SWITCH}: expected one NMOS and one PMOS model of one length in its CDL")
    return n.pop(), p.pop(), ls.pop()


def fingers() -> int:
    """The switch's fingers per device, from its CDL (devices of the template's row widths)."""
    dv = template()["devices"]
    sub = cells.get(SWITCH).netlist()
    wn = sum(d.w for d in sub.devices if d.kind == "n")
    return round(wn / (dv["n_top"] - dv["n_bot"]))


def sizing(corner: str) -> list[dict]:
    """Per-hop delays of the sizing chain for every candidate size (one deck, one chain per size)."""
    t, r = template(), route()
    cn, dv = t["corners"][corner], t["devices"]
    nmos, pmos, l = _models()
    d = workdir(cell_build(SWITCH), f"route_sizing_{corner}")
    per = r["period_ns"]
    fs = r["sizing_fingers"]
    deck = render("route_chain.spice.j2", d / "chain.spice", title="switch sizing chain", corner=corner,
                  modellib=model_lib(cn["model"]), model=cn["model"], temp=cn["temp"], vddh=cn["vddh"], vddl=cn["vddl"],
                  hops=r["chain_hops"], fingers=fs, wire=r["track_wire_ff"], nsw=r["track_switch_terminals"],
                  ncb=r["track_cb_terminals"], nmos=nmos, pmos=pmos, l=l,
                  wn=round(dv["n_top"] - dv["n_bot"], 4), wp=round(dv["p_top"] - dv["p_bot"], 4),
                  t1=1.0, t2=1.0 + per, ramp=r["slew_ps"] / 1000, tstep=r["sizing_tstep_ps"], tstop=1.0 + 2 * per)
    log = d / "chain.log"
    m = _measures(run(["ngspice", "-b", str(deck)], d, log, f"{SWITCH}: sizing {corner}", err_log=d / "chain.err"))
    hop = r["chain_hops"]
    out = []
    for f in fs:
        out.append(dict(fingers=f, rise=_get(m, f"trise{f}", "sizing", log) / hop,
                        fall=_get(m, f"tfall{f}", "sizing", log) / hop))
        print(f"[{SWITCH} sizing {corner}] {f} finger(s): {out[-1]['rise'] * 1e12:.0f} / "
              f"{out[-1]['fall'] * 1e12:.0f} ps per hop", flush=True)
    return out


def chosen_fingers(siz: dict) -> int:
    """The sizing rule on the chain results {corner: sizing(corner)}: the fewest fingers from which one
    more finger saves less than sizing_min_saving of the per-hop delay at every corner and edge."""
    r = route()
    fs = r["sizing_fingers"]
    for k in range(len(fs) - 1):
        save = max(1 - siz[c][k + 1][e] / siz[c][k][e] for c in siz for e in ("rise", "fall"))
        if save < r["sizing_min_saving"]:
            return fs[k]
    return fs[-1]


def _deck(corner: str, step: str, purpose: str, instances: list[dict], points=(), meas=(), closed: bool = True):
    """One deck on the extracted switch: instances {tag, drive, far, wave (or None: a DC source), load (or
    None: a DC source on the far side too), comment}; DC points (tag, source, va, far source, vb); meas."""
    cell = cells.get(SWITCH)
    d = workdir(cell_build(SWITCH), step)
    gds = cell_gds(SWITCH, d)
    _, netlist = extract(gds, SWITCH, d, f"{SWITCH}: {step}")
    cn = template()["corners"][corner]
    r = route()
    ports = port_map(cell, netlist)
    for x in instances:
        x["ports"] = [{"A": x["a"], "B": x["b"]}.get(p, p) for p in ports]
    per = r["period_ns"]
    deck = render("route_switch.spice.j2", d / "bench.spice", cell=SWITCH, corner=corner, purpose=purpose,
                  modellib=model_lib(cn["model"]), model=cn["model"], netlist=netlist, temp=cn["temp"], vddh=cn["vddh"],
                  vddl=cn["vddl"], en=cn["vddh"] if closed else 0, enb=0 if closed else cn["vddh"],
                  instances=instances, points=list(points), meas=list(meas), tstep=r["tstep_ps"],
                  tstop=f"{1 + 2 * per:.4g}")
    log = d / "bench.log"
    m = _measures(run(["ngspice", "-b", str(deck)], d, log, f"{SWITCH}: {step}", err_log=d / "bench.err"))
    return (lambda key: _get(m, key, f"{SWITCH}: {step}", log)), cn


def _wave(v: float) -> str:
    """0 -> v at 1 ns, back to 0 one period later (ramps of slew_ps)."""
    r = route()
    ramp, t1, per = r["slew_ps"] * 1e-12, 1e-9, r["period_ns"] * 1e-9
    return f"0 0 {t1:.4g} 0 {t1 + ramp:.4g} {v} {t1 + per:.4g} {v} {t1 + per + ramp:.4g} 0"


def ron(corner: str) -> dict:
    """DC on-resistance around each level, and the effective switching resistance (ohm)."""
    r = route()
    cn = template()["corners"][corner]
    dv = r["ron_dv"]
    levels_ = [round(k * cn["vddl"], 6) for k in r["ron_points"]] + [cn["vddh"]]
    pts = []
    for k, v in enumerate(levels_):    # A above B by dv, inside 0 .. the level's rail
        va, vb = (v + dv, v) if v == 0 else (v, v - dv)
        pts.append((f"r{k}", "Vdc", round(va, 6), "VdcF", round(vb, 6)))
    half = cn["vddl"] / 2
    inst = [dict(tag="dc", a="dca", b="dcb", drive="dca", far="dcb", wave=None, load=None, comment="DC")]
    meas = []
    for i, c in enumerate(r["reff_loads_ff"]):
        a, b = f"ea{i}", f"eb{i}"
        inst.append(dict(tag=f"e{i}", a=a, b=b, drive=a, far=b, wave=_wave(cn["vddl"]), load=f"{c}f",
                         comment=f"A -> B, {c} fF on B"))
        meas += [(f"tr{i}", f"trig v({a}) val={half} rise=1 targ v({b}) val={half} rise=1"),
                 (f"tf{i}", f"trig v({a}) val={half} fall=1 targ v({b}) val={half} fall=1")]
    get, cn = _deck(corner, f"route_ron_{corner}", "on-resistance", inst, pts, meas)
    dc = [(v, get(tag)) for (tag, *_), v in zip(pts, levels_)]
    dc_ = (r["reff_loads_ff"][1] - r["reff_loads_ff"][0]) * 1e-15
    delays = {e: [get(f"{e}{i}") for i in range(2)] for e in ("tr", "tf")}
    reff = {e: (v[1] - v[0]) / (math.log(2) * dc_) for e, v in delays.items()}
    out = dict(dc=dc, reff_rise=reff["tr"], reff_fall=reff["tf"], delays=delays, loads=r["reff_loads_ff"])
    print(f"[{SWITCH} ron {corner}] DC " + ", ".join(f"{v:g} V: {x:.0f} ohm" for v, x in dc)
          + f"; effective {reff['tr']:.0f} (rise) / {reff['tf']:.0f} (fall) ohm", flush=True)
    return out


def levels(corner: str, closed: bool = True) -> list[dict]:
    """A VDDL and a VDDH pulse through the closed switch, A -> B and B -> A (four copies of the switch in
    one deck): the far side's level at the end of the high and the low half, and whether they lie within
    the library's swing limits (closed = False: the same with the switch open, where every pulse must
    fail: the check can fail)."""
    r, chk = route(), template()["checks"]
    cn = template()["corners"][corner]
    t1, per = 1e-9, r["period_ns"] * 1e-9
    inst, meas, rows = [], [], []
    for drive, far in (("A", "B"), ("B", "A")):
        for rail, swing in (("vddl", chk["vddl_swing"]), ("vddh", chk["vddh_swing"])):
            tag = f"{drive}{rail}"
            nets = {drive: f"{tag}_drv", far: f"{tag}_far"}
            inst.append(dict(tag=tag, a=nets["A"], b=nets["B"], drive=nets[drive], far=nets[far],
                             wave=_wave(cn[rail]), load=f"{r['load_ff']}f", comment=f"{rail.upper()} pulse {drive} -> {far}"))
            meas += [(f"{tag}_hi", f"find v({nets[far]}) at={t1 + per:.4g}"),
                     (f"{tag}_lo", f"find v({nets[far]}) at={t1 + 2 * per:.4g}")]
            rows.append((tag, drive, far, rail, swing))
    get, cn = _deck(corner, f"route_levels_{corner}" + ("" if closed else "_open"), "levels both ways", inst,
                    meas=meas, closed=closed)
    out = []
    for tag, drive, far, rail, swing in rows:
        v = cn[rail]
        hi, lo = get(f"{tag}_hi"), get(f"{tag}_lo")
        ok = hi >= swing * v and lo <= (1 - swing) * v
        out.append(dict(drive=drive, far=far, rail=rail.upper(), level=v, hi=hi, lo=lo, ok=ok))
        print(f"[{SWITCH} levels {corner}{'' if closed else ' open'}] {rail.upper()} {drive} -> {far}: high "
              f"{hi:.4f} V, low {lo:.4f} V of {v} V: {'pass' if ok else 'FAIL'}", flush=True)
    return out


def liberty_delays() -> list[tuple]:
    """(corner, cell, arc, cell_rise, cell_fall) in ps at the datasheet point, from lib/."""
    from . import liberty
    s = template()["characterisation"]
    out = []
    for corner in template()["corners"]:
        lib = liberty.parse(liberty.lib_path(corner))
        for n in (SWITCH, MUX):
            g = liberty.cell_group(lib, n)
            for o in cells.get(n).outputs:
                for tg in liberty.pin_group(g, o).get_groups("timing"):
                    pin = str(tg["related_pin"]).strip('"')
                    when = tg.get("when")
                    when = None if when is None else str(when).strip('"')
                    tabs = liberty.arc_tables(lib, n, pin, o, when)
                    v = {k: liberty.bilinear(*tabs[k], s["datasheet_slew"], s["datasheet_load"]) * 1e3
                         for k in ("cell_rise", "cell_fall")}
                    out.append((corner, n, f"{pin} -> {o}" + (f" when {when}" if when else ""), v["cell_rise"], v["cell_fall"]))
    return out


def report() -> Path:
    t, r = template(), route()
    corners = list(t["corners"])
    siz = {c: sizing(c) for c in corners}
    rons = {c: ron(c) for c in corners}
    lev = {c: levels(c) for c in corners}
    f = fingers()
    lines = ["# Routing cells: lsc_swpass sizing and measurements, lsc_cbmux4l delays", "",
             "Regenerate: `.venv/bin/python -m latchshift.route_cells report` (ngspice, kit models; the on-resistance "
             "and levels on the Magic-extracted lsc_swpass with parasitic capacitance).", "",
             "## Sizing (schematic chain)", "",
             f"{r['chain_hops']} switches in series; every node carries {r['track_wire_ff']} fF of track wire, "
             f"{r['track_switch_terminals']} open switches of the size under study and {r['track_cb_terminals']} open "
             "one-finger transmission gates (the connection-box inputs): a track between two tiles touches 3 + 3 "
             "switch-box switches, one output switch and 4 connection-box inputs. VDDL step "
             f"({r['slew_ps']} ps ramp) in; EN at VDDH, ENB at 0; 50 % delay per hop.", "",
             "| fingers (NMOS / PMOS W, um) | " + " | ".join(f"{c} rise (ps) | {c} fall (ps)" for c in corners) + " |",
             "|---|" + "---|---|" * len(corners)]
    dv = t["devices"]
    wn, wp = dv["n_top"] - dv["n_bot"], dv["p_top"] - dv["p_bot"]
    for k, fg in enumerate(r["sizing_fingers"]):
        lines.append(f"| {fg} ({fg * wn:.2f} / {fg * wp:.2f}) | " + " | ".join(
            f"{siz[c][k]['rise'] * 1e12:.0f} | {siz[c][k]['fall'] * 1e12:.0f}" for c in corners) + " |")
    lines += ["", "Saving of one more finger (largest over corners and edges): " + ", ".join(
        f"{a} -> {b}: {100 * max(1 - siz[c][k + 1][e] / siz[c][k][e] for c in corners for e in ('rise', 'fall')):.0f} %"
        for k, (a, b) in enumerate(zip(r["sizing_fingers"], r["sizing_fingers"][1:]))) + ".",
        f"Rule (template [route] sizing_min_saving = {r['sizing_min_saving']}): the fewest fingers from which one more "
        f"saves less than {100 * r['sizing_min_saving']:.0f} % everywhere: {chosen_fingers(siz)}. "
        f"lsc_swpass has {f} finger(s) per device (its CDL).", "",
              "## On-resistance of the extracted lsc_swpass (closed)", "",
              f"DC: A and B {r['ron_dv'] * 1e3:g} mV apart around each level. Effective: the slope of the A -> B "
              f"50 % delay between {r['reff_loads_ff'][0]} and {r['reff_loads_ff'][1]} fF on B, over ln 2.", "",
              "| corner | " + " | ".join(f"DC at {v:g} V (ohm)" for v, _ in rons[corners[0]]["dc"]) +
              " | effective, B rising (ohm) | effective, B falling (ohm) |",
              "|---|" + "---|" * (len(rons[corners[0]]["dc"]) + 2)]
    for c in corners:
        x = rons[c]
        lines.append(f"| {c} | " + " | ".join(f"{v:.0f}" for _, v in x["dc"]) +
                     f" | {x['reff_rise']:.0f} | {x['reff_fall']:.0f} |")
    lines += ["", "(The DC levels are the corner's: VDDL fractions, then VDDH. The tt header's levels are shown; "
              "ss uses its own VDDL and VDDH.) The weak point is mid-rail: there the PMOS, its body at VDDH, "
              "and the NMOS, its source lifted, both conduct least.", "",
              "A -> B delays behind the effective resistance (ps):", ""]
    for c in corners:
        x = rons[c]
        lines.append(f"- {c}: " + ", ".join(f"{ld} fF: rise {x['delays']['tr'][i] * 1e12:.1f}, fall "
                                            f"{x['delays']['tf'][i] * 1e12:.1f}" for i, ld in enumerate(x["loads"])))
    lines += ["", "## Levels through the extracted switch, both directions", "",
              f"Pulse into one side, {r['load_ff']} fF on the other; the far side's level at the end of the high "
              "and the low half; limits as the library's swing checks.", "",
              "| corner | pulse | direction | high (V) | low (V) | result |", "|---|---|---|---|---|---|"]
    for c in corners:
        for x in lev[c]:
            lines.append(f"| {c} | {x['rail']} ({x['level']} V) | {x['drive']} -> {x['far']} | {x['hi']:.4f} | "
                         f"{x['lo']:.4f} | {'pass' if x['ok'] else 'FAIL'} |")
    lines += ["", "## Delays from the Liberty files", "",
              f"At input slew {t['characterisation']['datasheet_slew']} ns and load "
              f"{t['characterisation']['datasheet_load']} pF (bilinear from the tables; the data pins swing "
              "0..VDDL, the selects 0..VDDH).", "",
              "| corner | cell | arc | cell_rise (ps) | cell_fall (ps) |", "|---|---|---|---|---|"]
    for c, n, arc, a, b in liberty_delays():
        lines.append(f"| {c} | {n} | {arc} | {a:.1f} | {b:.1f} |")
    lines += ["", "## What the Liberty of a transmission gate does not say", "",
              "- The combinational method measures an input's capacitance as the charge its source delivers at "
              "the pin-capacitance grid point; through a closed gate that charge includes the load behind it, so "
              "the data pins (lsc_swpass A, lsc_cbmux4l D0..D3) carry the far side's load in their capacitance "
              "and a timer counts it twice. The select / enable capacitances are the gates' own.",
              "- Internal energy is the energy drawn from VDDH and VDDL less 1/2 C V^2 of the load; a pass gate "
              "draws nothing from the supplies (the driver of its input charges the load), so its rising-output "
              "energy is about -1/2 C V^2 (negative in the tables).",
              "- lsc_swpass is characterised A -> B only (the layout is symmetric in A and B apart from A's two "
              "diffusion columns and met1 bridge); B -> A has no arc, and EN / ENB have no three-state enable arcs "
              "(configuration inputs, static in operation)."]
    path = ROOT / "reports" / "route_cells.md"
    path.parent.mkdir(exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path.relative_to(ROOT)}", flush=True)
    return path


def main(argv: list[str]) -> int:
    cmd = argv[0] if argv else "report"
    try:
        if cmd == "report":
            report()
        elif cmd in ("sizing", "ron", "levels"):
            for c in template()["corners"]:
                {"sizing": sizing, "ron": ron, "levels": levels}[cmd](c)
        else:
            print(__doc__)
            return 2
    except LatchshiftError as e:
        print(f"latchshift: error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
