"""Physical checks of a cell: Magic and KLayout DRC in context, extraction and netgen LVS."""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from . import assemble, cells, layout
from .config import BUILD, LatchshiftError, cell_build, pdk_root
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


BATCH_GAP_UM = 50.0      # between the layouts of a batch: beyond every rule's reach (latch-up's 15 um included)


def _item_points(item: str) -> list[tuple[float, float]]:
    """Every (x, y) of a KLayout report item's values (um)."""
    vals = " ".join(re.findall(r"<value>(.*?)</value>", item, re.S))
    return [(float(x), float(y)) for x, y in re.findall(r"(-?\d+(?:\.\d*)?(?:e-?\d+)?),(-?\d+(?:\.\d*)?(?:e-?\d+)?)", vals)]


def drc_klayout_batch(entries: list[tuple[str, Path, str]], d: Path, what: str) -> dict[str, tuple[int, list]]:
    """The kit's KLayout deck over many layouts in one run: entries (key, gds, top) placed side by side,
    BATCH_GAP_UM apart, in one layout (klayout.db), every copied cell renamed after its layout, the deck run
    once (its start-up costs more than a small cell's checks); each error goes to the layout whose cell it is
    reported in (an error of the batch's top cell: to the layout it lies on, or the nearest).
    {key: (count, [(rule, n)])} as drc_klayout_file gives per layout."""
    import klayout.db as db
    keys = [k for k, _, _ in entries]
    if len(set(keys)) != len(keys) or not entries:
        raise LatchshiftError(f"{what}: a batch needs distinct keys ({keys[:5]})")
    out = db.Layout()
    out.dbu = 0.001
    top = out.create_cell("drc_batch")
    boxes, x, y, row_h, width = {}, 0.0, 0.0, 0.0, 600.0
    for key, gds, name in entries:
        ly = db.Layout()
        ly.read(str(gds))
        src = ly.cell(name)
        if src is None:
            raise LatchshiftError(f"{what}: {gds} has no cell {name}")
        before = out.cells()
        c = out.create_cell(f"batch_{len(boxes)}")
        c.copy_tree(src)
        for i in range(before + 1, out.cells()):    # the copied hierarchy: names of its own in the batch file
            out.rename_cell(i, f"b{len(boxes)}_{out.cell_name(i)}")
        bb = c.dbbox()
        if x > 0 and x + bb.width() > width:
            x, y, row_h = 0.0, y + row_h + BATCH_GAP_UM, 0.0
        dx, dy = x - bb.left, y - bb.bottom
        top.insert(db.DCellInstArray(c.cell_index(), db.DTrans(dx, dy)))
        boxes[key] = (x, y, x + bb.width(), y + bb.height())
        x += bb.width() + BATCH_GAP_UM
        row_h = max(row_h, bb.height())
    gds = d / "drc_batch.gds"
    out.write(str(gds))
    report = d / "klayout_drc.xml"
    deck = pdk_root() / "libs.tech" / "klayout" / "drc" / "sky130A_mr.drc"
    run(["klayout", "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", "topcell=drc_batch",
         "-rd", f"report={report}", "-rd", "feol=true", "-rd", "beol=true", "-rd", "offgrid=true",
         "-rd", "thr=1"], d, d / "klayout_drc.log", what)
    if not report.is_file():
        raise LatchshiftError(f"{what}: KLayout wrote no report ({d / 'klayout_drc.log'})")

    def dist(p, b):
        return max(b[0] - p[0], 0, p[0] - b[2]) + max(b[1] - p[1], 0, p[1] - b[3])
    cats: dict[str, dict[str, int]] = {k: {} for k in keys}
    for item in re.findall(r"<item>(.*?)</item>", report.read_text(), re.S):
        m = re.search(r"<category>'?([^<']*)'?</category>", item)
        rule = m.group(1) if m else "?"
        # the deck reports an error in the cell it lies in (its own coordinates): every copied cell is named
        # after its layout; an error of the batch's top cell is given by its place
        mc = re.search(r"<cell>(.*?)</cell>", item)
        own = re.fullmatch(r"b(\d+)_.*|batch_(\d+)", mc.group(1).strip()) if mc else None
        if own:
            key = keys[int(own.group(1) or own.group(2))]
        else:
            pts = _item_points(item)
            if not pts:
                raise LatchshiftError(f"{what}: a '{rule}' error without a place in {report}")
            key = min(keys, key=lambda k: min(dist(p, boxes[k]) for p in pts))
        cats[key][rule] = cats[key].get(rule, 0) + 1
    return {k: (sum(c.values()), sorted(c.items())) for k, c in cats.items()}


def drc_klayout_contexts(pairs: list[tuple[str, str]]) -> dict[tuple[str, str], Result]:
    """drc(cell, "klayout", context) for every (cell, context) of pairs, in one KLayout run."""
    d = workdir(BUILD / "drc_batch", "klayout")
    entries = []
    for cell, context in pairs:
        cells.get(cell)
        gds, top = context_gds(cell, context, d)
        entries.append((f"{cell}__{context}", gds, top))
    found = drc_klayout_batch(entries, d, f"drc_klayout ({len(pairs)} layouts in one run)")
    out = {}
    for cell, context in pairs:
        count, rules = found[f"{cell}__{context}"]
        summary = f"{count} errors" + ("" if not rules else ": " + ", ".join(f"{r} x{n}" for r, n in rules[:6]))
        out[(cell, context)] = Result(cell, f"drc_klayout_{context}", count == 0,
                                      summary + " (checked with the other cells in one KLayout run)",
                                      d / "klayout_drc.xml", rules)
    return out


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
    for p in (x for x in (lvs_net, pex_net) if x is not None):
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
