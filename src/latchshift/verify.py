"""Physical checks of a cell: Magic and KLayout DRC in context, extraction and netgen LVS."""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from . import assemble, cells, layout
from .config import LatchshiftError, cell_build, pdk_root
from .tools import magic, render, run, workdir


@dataclass
class Result:
    cell: str
    check: str
    ok: bool
    summary: str
    report: Path
    details: list = field(default_factory=list)

    def line(self) -> str:
        return f"{self.cell}: {self.check}: {'pass' if self.ok else 'FAIL'}: {self.summary} ({self.report})"


def context_gds(cell: str, context: str, d: Path) -> tuple[Path, str]:
    gds = d / f"{cell}__{context}.gds"
    top = assemble.write(cell, context, gds)
    return gds, top


def drc_magic_file(gds: Path, top: str, d: Path, what: str, cpu: dict | None = None) -> tuple[int, list]:
    report = d / "magic_drc.rpt"
    script = render("magic_drc.tcl.j2", d / "magic_drc.tcl", gds=gds, top=top, report=report)
    magic(script, d, what, cpu)
    if not report.is_file():
        raise LatchshiftError(f"{what}: Magic wrote no report ({script.with_suffix('.log')})")
    rules, count = [], 0
    for line in report.read_text().splitlines():
        if line.startswith("RULE"):
            n, why = line[5:].split("\t", 1)
            rules.append((why, int(n)))
            count += int(n)
        elif line.startswith("TOTAL"):
            count = max(count, int(line.split()[1]))
    return count, rules


def drc_klayout_file(gds: Path, top: str, d: Path, what: str, cpu: dict | None = None) -> tuple[int, list]:
    report = d / "klayout_drc.xml"
    deck = pdk_root() / "libs.tech" / "klayout" / "drc" / "sky130A_mr.drc"
    run(["klayout", "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"topcell={top}",
         "-rd", f"report={report}", "-rd", "feol=true", "-rd", "beol=true", "-rd", "offgrid=true",
         "-rd", "thr=1"], d, d / "klayout_drc.log", what, cpu=cpu)
    if not report.is_file():
        raise LatchshiftError(f"{what}: KLayout wrote no report ({d / 'klayout_drc.log'})")
    cats: dict[str, int] = {}
    for item in re.findall(r"<item>(.*?)</item>", report.read_text(), re.S):
        m = re.search(r"<category>'?([^<']*)'?</category>", item)
        key = m.group(1) if m else "?"
        cats[key] = cats.get(key, 0) + 1
    return sum(cats.values()), sorted(cats.items())


def drc(cell: str, deck: str, context: str) -> Result:
    cells.get(cell)
    check = f"drc_{deck}_{context}"
    d = workdir(cell_build(cell), check)
    gds, top = context_gds(cell, context, d)
    fn = drc_magic_file if deck == "magic" else drc_klayout_file
    count, rules = fn(gds, top, d, f"{cell}: {check}")
    summary = f"{count} errors" + ("" if not rules else ": " + ", ".join(f"{r} x{n}" for r, n in rules[:6]))
    return Result(cell, check, count == 0, summary, d, rules)


def extract(gds: Path, top: str, d: Path, what: str, flat: str = "", pex: bool = True,
            cpu: dict | None = None) -> tuple[Path, Path | None]:
    """Extract top (flattened into a cell named flat, if given): the LVS netlist and, with pex, the netlist
    with parasitic capacitance (else None)."""
    extdir = d / "ext"
    extdir.mkdir(exist_ok=True)
    name = flat or top
    lvs_net, pex_net = d / f"{name}.lvs.spice", (d / f"{name}.pex.spice" if pex else None)
    script = render("magic_extract.tcl.j2", d / f"extract_{name}.tcl", gds=gds, top=top, flat=flat,
                    extdir=extdir, lvs_netlist=lvs_net, pex_netlist=pex_net)
    magic(script, d, what, cpu)
    for p in (lvs_net, pex_net) if pex else (lvs_net,):
        if not p.is_file():
            raise LatchshiftError(f"{what}: Magic extraction wrote no {p.name} ({script.with_suffix('.log')})")
    return lvs_net, pex_net


def cell_gds(cell: str, d: Path) -> Path:
    gds = d / f"{cell}.gds"
    layout.write_gds(cells.get(cell), gds)
    return gds


def subckt_ports(netlist: Path, name: str) -> list[str]:
    for line in netlist.read_text().splitlines():
        t = line.split()
        if len(t) >= 2 and t[0].lower() == ".subckt" and t[1] == name:
            return t[2:]
    raise LatchshiftError(f"{netlist}: no .subckt {name}")


def netgen(layout_net: Path, ref_net: Path, name: str, d: Path, what: str,
           cpu: dict | None = None) -> tuple[bool, str]:
    setup = pdk_root() / "libs.tech" / "netgen" / "sky130A_setup.tcl"
    out = d / "lvs.rpt"
    run(["netgen", "-batch", "lvs", f"{layout_net} {name}", f"{ref_net} {name}", str(setup), str(out)],
        d, d / "netgen.log", what, cpu=cpu)
    text = out.read_text(errors="replace")
    final = [l for l in text.splitlines() if l.startswith("Final result")]
    verdict = final[-1].strip() if final else "no final result"
    # a topological match with different device sizes (W, L, multiplicity) is a mismatch too
    props = "Property errors were found" in text or "with property errors" in text
    if props:
        verdict += " Property errors were found."
    return verdict == "Final result: Circuits match uniquely." and not props, verdict


def lvs_against(layout_net: Path, ref: Path, name: str, d: Path, what: str, ref_sub) -> tuple[bool, str]:
    if ref_sub.devices:
        return netgen(layout_net, ref, name, d, what)
    # a cell without devices (tap, fill): netgen has nothing to compare, so the ports must agree
    got = sorted(subckt_ports(layout_net, name))
    want = sorted(ref_sub.ports)
    return got == want, f"device-less cell: layout ports {got}, schematic ports {want}"


def lvs(cell: str, ref: Path | None = None) -> Result:
    c = cells.get(cell)
    ref = Path(ref) if ref else c.cdl_path
    from . import cdl
    ref_sub = cdl.parse(ref)
    d = workdir(cell_build(cell), "lvs")
    gds = cell_gds(cell, d)
    what = f"{cell}: lvs"
    lvs_net, _ = extract(gds, cell, d, what)
    ok, verdict = lvs_against(lvs_net, ref, cell, d, what, ref_sub)
    if ok and c.kind == "tap":
        ok, verdict = tap_context_lvs(cell, d)
    return Result(cell, "lvs", ok, verdict, d)


def tap_context_lvs(cell: str, d: Path) -> tuple[bool, str]:
    """The tap's purpose: an inverter between two taps must match with VPB = VDDH and VNB = VSS (the
    inverter of the tap's row kind, whose taps context is made of this tap)."""
    kind = assemble.row_kind(cell)
    inv = assemble.ROW_KINDS[kind]["neighbours"][0]
    if assemble.ROW_KINDS[kind]["tap"] != cell or assemble.row_kind(inv) != kind:
        raise LatchshiftError(f"{cell}: not the tap of the {kind} row kind (assemble.ROW_KINDS)")
    gds, top = context_gds(inv, "taps", d)
    flat = f"{top}_flat"
    lvs_net, _ = extract(gds, top, d, f"{cell}: lvs (taps context)", flat=flat)
    sub = cells.get(inv).netlist()
    body = {"VPB": "VDDH", "VNB": "VSS"}
    lines = [f".SUBCKT {flat}"]   # flattened: no ports, matched by topology alone
    for dev in sub.devices:
        nets = [body.get(n, n) for n in (dev.d, dev.g, dev.s, dev.b)]
        lines.append(f"{dev.name} {' '.join(nets)} {dev.model} W={dev.w} L={dev.l}")
    lines.append(".ENDS")
    ref = d / f"{flat}.ref.spice"
    ref.write_text("\n".join(lines) + "\n")
    ok, verdict = netgen(lvs_net, ref, flat, d, f"{cell}: lvs (taps context)")
    return ok, f"taps context with {inv}, bodies on the rails: {verdict}"
