"""The routed OpenROAD block of the row cells: flow, GDS merge, DRC, LVS and its report.

    python -m latchshift.block run       # flow + checks into build/block/, result in build/block/result.json
    python -m latchshift.block report    # reports/block.md from build/block/result.json

Steps (each prints a progress line): technology set-up under build/block/tech/ (the kit's sky130hs
tech LEF copied, plus the nwell / pwell masterslice layers our body pins use, named as the kit's
sky130_fd_sc_hd tech LEF names them; our site LEF; our library LEF), every cell's GDS, OpenROAD
(templates/flow.tcl.j2, the one flow of every block: VDDL rows by flow/rows.tcl, PDN by flow/pdn.tcl), the DEF
turned into GDS with our cell GDS merged in (KLayout), Magic full DRC and
the kit's KLayout deck on it, Magic extraction and netgen LVS against a reference netlist made from
flow/block.v and the cells' CDL.
"""
from __future__ import annotations

import fcntl
import json
import math
import os
import re
import shutil
import sys
import time
from contextlib import contextmanager
from pathlib import Path

import gdstk

from . import cells, layout, lef, tools, verify
from .config import BUILD, ROOT, LatchshiftError, pdk_root, template, tool
from .tools import render, run

FLOW = ROOT / "flow"
TOP = "block"
REPORT = ROOT / "reports" / "block.md"
PIN_DATATYPE, LABEL_DATATYPE = 16, 5
GDS_LAYERS = {   # LEF/DEF layer -> (GDS layer, drawing datatype, is a metal), the kit's numbers
    "li1": (67, 20, True), "mcon": (67, 44, False), "met1": (68, 20, True), "via": (68, 44, False),
    "met2": (69, 20, True), "via2": (69, 44, False), "met3": (70, 20, True), "via3": (70, 44, False),
    "met4": (71, 20, True), "via4": (71, 44, False), "met5": (72, 20, True),
}
WELL_LAYERS = """LAYER nwell
  TYPE MASTERSLICE ;
  PROPERTY LEF58_TYPE "TYPE NWELL ;" ;
END nwell

LAYER pwell
  TYPE MASTERSLICE ;
  PROPERTY LEF58_TYPE "TYPE PWELL ;" ;
END pwell

"""


def say(msg: str) -> None:
    print(f"[block] {msg}", flush=True)


def kit_tech_lef() -> Path:
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise LatchshiftError("FLOW_HOME is not set: point it at the flow folder holding platforms/sky130hs")
    p = Path(home) / "platforms" / "sky130hs" / "lef" / "sky130_fd_sc_hs.tlef"
    if not p.is_file():
        raise LatchshiftError(f"{p}: the kit's sky130hs tech LEF is missing")
    return p


def tech_setup(d: Path) -> dict:
    """build/block/tech: the kit tech LEF (+ well layers), our site LEF and library LEF."""
    t = d / "tech"
    t.mkdir(parents=True)
    text = kit_tech_lef().read_text()
    if "LAYER nwell" not in text:
        i = text.find("LAYER li1")
        if i < 0:
            raise LatchshiftError(f"{kit_tech_lef()}: no LAYER li1 to put the well layers before")
        text = text[:i] + WELL_LAYERS + text[i:]
    paths = {"tech_lef": t / "sky130hs_wells.tlef", "site_lef": t / "site.lef", "lib_lef": t / "library.lef"}
    paths["tech_lef"].write_text(text)
    paths["site_lef"].write_text(lef.site_lef())
    paths["lib_lef"].write_text(lef.library_lef())
    return paths


def row_variants() -> tuple[list[str], list[str]]:
    """The tap and fill cells of VDDH rows and their variants with the VDDL track (same width), as flat
    {master variant ...} lists for flow/rows.tcl: [tap, tapl], [fill_1, filll_1, ...]."""
    phys = [cells.get(n) for n in cells.names() if cells.get(n).kind in ("tap", "fill")]
    taps, fills = [], []
    for c in (c for c in phys if not c.vddl_track):
        twin = [v.name for v in phys if v.vddl_track and v.kind == c.kind
                and v.params.get("sites") == c.params.get("sites")]
        if len(twin) != 1:
            raise LatchshiftError(f"{c.name}: needs exactly one {c.kind} variant with the VDDL track, found {twin}")
        (taps if c.kind == "tap" else fills).extend([c.name, twin[0]])
    return taps, fills


def floorplan_for(insts: list[tuple[str, str, dict]], s: dict) -> dict:
    """Die and core (um) for the instances at the section's utilization (their area over the core's, taps
    and fillers not counted): a whole number of rows and sites, about square, the core's corner at
    core_margin rounded up to a row height and a site. (OpenROAD's -utilization floorplan rounds a small
    core down by up to a row and a half, which turned 65 % into 83 % on the LUT.)"""
    t = template()
    H, site = t["row"]["height"], t["row"]["site_width"]
    area = sum(layout.canvas(cells.get(c)).width * H for c, _, _ in insts)
    core = area / (s["utilization"] / 100.0)
    rows = max(2, round(core ** 0.5 / H))
    width = math.ceil(round(core / (rows * H) / site, 6)) * site
    x0 = math.ceil(round(s["core_margin"] / site, 6)) * site
    y0 = math.ceil(round(s["core_margin"] / H, 6)) * H
    r = lambda v: round(v, 3)   # noqa: E731
    return {"die": [0, 0, r(2 * x0 + width), r(2 * y0 + rows * H)],
            "core": [r(x0), r(y0), r(x0 + width), r(y0 + rows * H)]}


def openroad_threads(s: dict) -> int:
    """The section's OpenROAD threads, at most the run's tool slots (tools.jobs): on two cores a four-thread
    router spent half again the CPU of one thread. The routed result does not depend on the count (the LUT at
    1 and 4, the configuration array, the LE and gcd at 2 and 4 threads: the same iterations and wire length)."""
    return max(1, min(int(s["threads"]), tools.jobs()))


def render_flow(d: Path, top: str, verilog: Path, s: dict, paths: dict, floorplan=None, pins=None,
                boundary_pdn=False, insts=None) -> Path:
    """d/flow.tcl: the OpenROAD flow (templates/flow.tcl.j2) of the netlist with the settings s (a block's
    template section: utilization, core_margin, placement_density, strap_width, strap_spacing, threads,
    vddl_band; optional strap_pitch (default: the tap pitch), droute_end_iter, grt_adjust, grt_allow_congestion,
    signal_layers)."""
    t = template()
    prefix = t["library"]["prefix"]
    tap_pitch = round(t["tap"]["pitch_sites"] * t["row"]["site_width"], 4)
    taps, fills = row_variants()
    if floorplan is None:
        floorplan = floorplan_for(insts if insts is not None else read_verilog(verilog, top)[1], s)
    return render("flow.tcl.j2", d / "flow.tcl", top=top, out=d, verilog=verilog, site=t["row"]["site_name"],
                  row_height=t["row"]["height"], rail_width=t["rails"]["met1_width"],
                  vddl_y=t["vddl"]["y"], vddl_width=t["vddl"]["width"], tap_cell=f"{prefix}tap",
                  tap_pitch=tap_pitch, strap_width=s["strap_width"], strap_spacing=s["strap_spacing"],
                  strap_pitch=s.get("strap_pitch", tap_pitch),
                  utilization=s["utilization"], core_margin=s["core_margin"], density=s["placement_density"],
                  threads=openroad_threads(s), vddl_band=s["vddl_band"],
                  fill_cells=sorted(fills[0::2], key=lambda n: -int(cells.get(n).params["sites"])),
                  tap_variants=taps, fill_variants=fills,
                  tracks=t["tracks"], pdn_script=FLOW / "pdn.tcl", rows_script=FLOW / "rows.tcl",
                  end_iter=s.get("droute_end_iter"), grt_adjust=s.get("grt_adjust", {}),
                  grt_allow_congestion=s.get("grt_allow_congestion", False),
                  signal_layers=s.get("signal_layers", "met1-met4"),
                  floorplan=floorplan, pins=pins, boundary_pdn=boundary_pdn, **paths)


def cells_gds(path: Path) -> None:
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    for n in cells.names():
        lib.add(layout.canvas(cells.get(n)).to_gds())
    lib.write_gds(str(path))


# ----- the block's Verilog ------------------------------------------------------------------------
def read_verilog(path: Path, top: str = TOP) -> tuple[list[str], list[tuple[str, str, dict]]]:
    """Ports of the module and its instances (cell, name, {pin: net}) from a structural netlist."""
    if not path.is_file():
        raise LatchshiftError(f"{path}: block netlist not found")
    text = re.sub(r"//[^\n]*", "", path.read_text())
    m = re.search(r"\bmodule\s+(\w+)\s*\(([^)]*)\)\s*;(.*?)\bendmodule", text, re.S)
    if not m or m.group(1) != top:
        raise LatchshiftError(f"{path}: no 'module {top} (...); ... endmodule'")
    ports = [p.strip() for p in m.group(2).split(",") if p.strip()]
    insts = []
    known = set(cells.names())
    for stmt in m.group(3).split(";"):
        s = stmt.strip()
        if not s or re.match(r"(input|output|inout|wire)\b", s):
            continue
        im = re.fullmatch(r"(\w+)\s+(\w+)\s*\((.*)\)", s, re.S)
        if not im or im.group(1) not in known:
            raise LatchshiftError(f"{path}: cannot read '{' '.join(s.split())}' (an instance of an lsc cell?)")
        conns = dict(re.findall(r"\.(\w+)\s*\(\s*(\w+)\s*\)", im.group(3)))
        c = cells.get(im.group(1))
        if sorted(conns) != sorted(c.inputs + c.outputs):
            raise LatchshiftError(f"{path}: instance {im.group(2)} connects {sorted(conns)}, "
                                  f"{c.name} has signal pins {sorted(c.inputs + c.outputs)}")
        insts.append((im.group(1), im.group(2), conns))
    nets = set(ports) | {n for _, _, c in insts for n in c.values()}
    folded: dict[str, str] = {}
    for n in sorted(nets):
        if n.lower() in folded:   # netgen reads SPICE without case: these would be one net
            raise LatchshiftError(f"{path}: nets '{folded[n.lower()]}' and '{n}' differ only in case")
        folded[n.lower()] = n
    return ports, insts


def compose_reference(top: str, ports: list[str], insts: list[tuple[str, str, dict]], dest: Path,
                      source: str) -> None:
    """An LVS reference: the cells' hand-written CDL and a top subcircuit of the instances, bodies on the
    rails; VDDL is a supply port only where some instance has a VDDL pin (a block of VDDH cells has none)."""
    body = {"VPB": "VDDH", "VNB": "VSS"}
    used = sorted({c for c, _, _ in insts})
    supplies = ["VDDH", "VDDL", "VSS"] if any("VDDL" in cells.get(c).netlist().ports for c in used) \
        else ["VDDH", "VSS"]
    lines = [f"* {top}: LVS reference composed from {source} and the cells' CDL"]
    for c in used:
        lines += cells.get(c).cdl_path.read_text().splitlines()
    lines.append(f".SUBCKT {top} {' '.join(ports + supplies)}")
    for c, name, conns in insts:
        sub = cells.get(c).netlist()
        nets = []
        for p in sub.ports:
            if p in conns:
                nets.append(conns[p])
            elif p in ("VDDH", "VDDL", "VSS"):
                nets.append(p)
            elif p in body:
                nets.append(body[p])
            else:
                raise LatchshiftError(f"{top}: instance {name} leaves pin {p} of {c} open")
        lines.append(f"X{name} {' '.join(nets)} {c}")
    lines += [".ENDS", ""]
    dest.write_text("\n".join(lines))


def reference_netlist(verilog: Path, dest: Path, top: str = TOP) -> dict:
    """Top-level SPICE from the Verilog with the cells' CDL subcircuits; bodies on the rails."""
    ports, insts = read_verilog(verilog, top)
    compose_reference(top, ports, insts, dest, verilog.name)
    return {"ports": ports, "instances": len(insts), "cells_used": sorted({c for c, _, _ in insts})}


# ----- DEF -> GDS ---------------------------------------------------------------------------------
def layer_map(path: Path) -> None:
    lines = []
    for name, (l, dt, metal) in GDS_LAYERS.items():
        if not metal:
            lines.append(f"{name} VIA {l} {dt}")
            continue
        # a block pin is metal, a pin shape and a label (Magic makes a port of a label on a pin shape)
        lines.append(f"{name} NET,SPNET,VIA,PIN,FILL {l} {dt}")
        lines.append(f"{name} PIN {l} {PIN_DATATYPE}")
        lines.append(f"NAME {name}/PIN {l} {LABEL_DATATYPE}")
    lines.append("DIEAREA ALL 235 4")          # prBoundary, as the cells draw theirs
    path.write_text("\n".join(lines) + "\n")


def def_to_gds(def_path: Path, lefs: list[Path], cell_gds: Path, out: Path, d: Path, top: str = TOP) -> None:
    import klayout.db as db
    cell_layout = db.Layout()
    cell_layout.read(str(cell_gds))
    opt = db.LoadLayoutOptions()
    cfg = opt.lefdef_config
    cfg.lef_files = [str(p) for p in lefs]
    cfg.read_lef_with_def = False
    mp = d / "def2gds.map"
    layer_map(mp)
    cfg.map_file = str(mp)
    cfg.macro_layouts = [cell_layout]
    cfg.macro_resolution_mode = 2          # always the cells' GDS, never LEF geometry
    cfg.produce_lef_pins = False
    cfg.produce_lef_labels = False
    cfg.produce_regions = False            # the VDDL fence region is a placement constraint, not a shape
    opt.lefdef_config = cfg
    ly = db.Layout()
    ly.read(str(def_path), opt)
    tops = [c.name for c in ly.top_cells()]
    if tops != [top]:
        raise LatchshiftError(f"{def_path}: merged layout has top cells {tops}, expected [{top}]")
    missing = [c.name for c in ly.each_cell() if c.name.startswith("lsc_") and c.is_empty()]
    if missing:
        raise LatchshiftError(f"{def_path}: cells without GDS in the merged layout: {missing}")
    tmp = out.with_name(f"tmp{os.getpid()}.{out.name}")
    ly.write(str(tmp))
    os.replace(tmp, out)


# ----- facts from the DEF -------------------------------------------------------------------------
def def_facts(def_path: Path) -> dict:
    text = def_path.read_text()
    dbu = int(re.search(r"UNITS DISTANCE MICRONS (\d+)", text).group(1))
    x0, y0, x1, y1 = (int(v) for v in re.search(
        r"DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)", text).groups())
    comps = re.search(r"^COMPONENTS \d+ ;(.*?)^END COMPONENTS", text, re.S | re.M).group(1)
    placed = re.findall(r"^\s*- (\S+) (\S+) .*?\+ (?:PLACED|FIXED) \( (-?\d+) (-?\d+) \) (\S+)", comps, re.M)
    by_master: dict[str, int] = {}
    for _, master, *_ in placed:
        by_master[master] = by_master.get(master, 0) + 1
    rows = re.findall(r"^ROW \S+ \S+ (-?\d+) (-?\d+) (\S+) DO (\d+) BY 1 STEP (\d+)", text, re.M)
    # the VDDL fence (flow/rows.tcl): one box per run of adjacent VDDL rows
    reg = re.search(r"^\s*- VDDL((?:\s+\( -?\d+ -?\d+ \) \( -?\d+ -?\d+ \))+)\s*;", text, re.M)
    bands = sorted([int(y0) / dbu, int(y1) / dbu] for _, y0, _, y1 in re.findall(
        r"\( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)", reg.group(1))) if reg else []
    return {"dbu": dbu, "die_um": [(x1 - x0) / dbu, (y1 - y0) / dbu],
            "die_area_um2": round((x1 - x0) * (y1 - y0) / dbu ** 2, 3),
            "instances": len(placed), "by_master": dict(sorted(by_master.items())),
            "placed": [(n, m, int(x) / dbu, int(y) / dbu, o) for n, m, x, y, o in placed],
            "rows": [(int(x) / dbu, int(y) / dbu, o, int(n), int(s) / dbu) for x, y, o, n, s in rows],
            "vddl_bands_um": bands}


def row_kind_violations(facts: dict) -> list[str]:
    """Instances in the wrong kind of row, from the DEF alone: a cell with the VDDL track outside the VDDL
    rows (its track would float), or a cell without it inside them (a VDDH row's cell under the VDDL rail:
    the fence is broken); taps and fillers must be the variant of their row."""
    bands = facts.get("vddl_bands_um") or []
    track = {m: cells.get(m).vddl_track for m in {m for _, m, *_ in facts["placed"]}}
    bad = []
    for name, m, _, y, _ in facts["placed"]:
        inside = any(y0 - 1e-6 <= y < y1 - 1e-6 for y0, y1 in bands)
        if track[m] != inside:
            bad.append(f"{name} ({m}) at y = {y} um {'inside' if inside else 'outside'} the VDDL rows {bands}")
    return bad


def area_facts(facts: dict) -> dict:
    """Areas from def_facts: the core (its rows), the logic cells (all but taps and fillers), the taps, and
    the utilization (logic and taps over the core, %)."""
    H = template()["row"]["height"]
    core = sum(n * step * H for _, _, _, n, step in facts["rows"])
    area = {"logic": 0.0, "tap": 0.0, "fill": 0.0}
    count = {"logic": 0, "tap": 0, "fill": 0}
    for m, n in facts["by_master"].items():
        c = cells.get(m)
        k = c.kind if c.kind in ("tap", "fill") else "logic"
        area[k] += layout.canvas(c).width * H * n
        count[k] += n
    return {"core_area_um2": round(core, 1), "cell_area_um2": round(area["logic"], 1),
            "tap_area_um2": round(area["tap"], 1), "cells": count["logic"], "taps": count["tap"],
            "fillers": count["fill"], "utilization_pct": round(100 * (area["logic"] + area["tap"]) / core, 1)}


def tap_gaps(facts: dict) -> dict:
    """Per row: the largest distance (um) from any point of the row to the nearest tap cell."""
    t = template()
    tap_w = t["tap"]["width_sites"] * t["row"]["site_width"]
    tap_masters = {m for _, m, *_ in facts["placed"] if cells.get(m).kind == "tap"}
    worst = {}
    for x0, y, _, n, step in facts["rows"]:
        x1 = x0 + n * step
        taps = sorted(px for _, m, px, py, _ in facts["placed"] if m in tap_masters and abs(py - y) < 1e-6)
        if not taps:
            worst[y] = float("inf")
            continue
        gaps = [taps[0] - x0, x1 - (taps[-1] + tap_w)]
        gaps += [(b - (a + tap_w)) / 2 for a, b in zip(taps, taps[1:])]
        worst[y] = round(max(gaps), 3)
    return worst


def router_violations(log: str, where: Path) -> int:
    """The detailed router's violation count after its last iteration (TritonRoute DRT-0199)."""
    counts = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)", log)
    if "DRT-0198] Complete detail routing" not in log or not counts:
        raise LatchshiftError(f"block: the detailed router did not finish ({where})")
    return int(counts[-1])


def vddl_rows(log: str) -> list[int]:
    """[VDDL rows, all rows] as flow/rows.tcl reported them ([0, 0] when no cell draws from VDDL)."""
    m = re.search(r"^\[flow\] VDDL rows: (\d+) of (\d+)", log, re.M)
    return [int(m.group(1)), int(m.group(2))] if m else [0, 0]


def router_stats(log: str, where: Path) -> dict:
    """The detailed router's iterations (DRT-0199 lines), its violations after the last one and the total
    routed wire length (um)."""
    n = router_violations(log, where)
    its = len(re.findall(r"DRT-0199\]\s+Number of violations = \d+", log))
    wl = re.findall(r"^Total wire length = (\d+) um", log, re.M)
    if not wl:
        raise LatchshiftError(f"block: the detailed router gave no total wire length ({where})")
    return {"violations": n, "iterations": its, "wirelength_um": int(wl[-1])}


def run_openroad(script: Path, d: Path, top: str, times: dict) -> str:
    """OpenROAD on the flow script in d; its wall and CPU time into times ("openroad", "openroad_cpu"); the
    log, after checking that the run wrote the DEF and reported no error."""
    st = time.time()
    cpu: dict = {}
    # the router is bounded by its iteration count (droute_end_iter); the time limit only guards against a hang
    m = re.search(r"^set_thread_count (\d+)", script.read_text(), re.M)
    log = run(["openroad", "-exit", "-no_init", str(script)], d, d / "openroad.log", f"{top}: openroad",
              timeout=3600, cpu=cpu, threads=int(m.group(1)) if m else 1)
    times["openroad"] = round(time.time() - st, 1)
    times["openroad_cpu"] = round(cpu["user_s"] + cpu["sys_s"], 1)
    if not (d / f"{top}.def").is_file() or "[ERROR" in log:
        raise LatchshiftError(f"{top}: openroad wrote no DEF or reported an error ({d / 'openroad.log'})")
    return log


def routed_result(facts: dict, log: str, d: Path) -> dict:
    """What a routed block's result holds of its DEF and its OpenROAD log: the DEF facts (less the placed
    instances), the largest distance to a tap, the router's statistics and the VDDL rows."""
    router = router_stats(log, d / "openroad.log")
    return {"facts": {k: v for k, v in facts.items() if k != "placed"},
            "tap_max_distance_um": max(tap_gaps(facts).values()), "router": router,
            "router_violations": router["violations"], "vddl_rows": vddl_rows(log)}


@contextmanager
def locked(d: Path):
    """Hold an exclusive lock on the run folder d: concurrent runs in one tree wait instead of
    deleting each other's files."""
    d.parent.mkdir(parents=True, exist_ok=True)
    with open(d.parent / f".{d.name}.lock", "w") as f:
        fcntl.flock(f, fcntl.LOCK_EX)
        try:
            yield d
        finally:
            fcntl.flock(f, fcntl.LOCK_UN)


# ----- the whole run ------------------------------------------------------------------------------
def run_block(out: Path | None = None, verilog: Path | None = None, top: str = TOP,
              settings: dict | None = None) -> dict:
    """Place, route and check the netlist verilog (module top) into out, with the flow settings of its
    template section (default [block])."""
    d = Path(out) if out else BUILD / "block"
    verilog = Path(verilog) if verilog else FLOW / "block.v"
    pdk_root()
    kit_tech_lef()
    for t in ("openroad", "magic", "netgen", "klayout"):
        tool(t)
    read_verilog(verilog, top)                    # a bad netlist stops before anything is made
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    times: dict[str, float] = {}
    t0 = time.time()
    try:
        say("technology set-up")
        paths = tech_setup(d)
        say("cell GDS")
        cgds = d / "cells.gds"
        cells_gds(cgds)
        cfg = render_flow(d, top, verilog, settings or template()["block"], paths)
        say("OpenROAD: floorplan, VDDL rows, taps, placement, PDN, fill, routing (templates/flow.tcl.j2)")
        log = run_openroad(cfg, d, top, times)
        for line in log.splitlines():
            if line.startswith("[flow]"):
                print("  " + line, flush=True)
        def_path = d / f"{top}.def"
        facts = def_facts(def_path)
        say("DEF -> GDS with the cells' GDS merged")
        gds = d / f"{top}.gds"
        def_to_gds(def_path, [paths["tech_lef"], paths["site_lef"], paths["lib_lef"]], cgds, gds, d, top)
        res = routed_result(facts, log, d)
        say("Magic DRC (full)")
        s = time.time()
        md = d / "drc_magic"
        md.mkdir()
        n, rules = verify.drc_magic_file(gds, top, md, "block: drc_magic")
        res["drc_magic"] = {"count": n, "rules": rules}
        times["drc_magic"] = round(time.time() - s, 1)
        say(f"  {n} errors")
        say("KLayout DRC (kit deck sky130A_mr.drc)")
        s = time.time()
        kd = d / "drc_klayout"
        kd.mkdir()
        n, rules = verify.drc_klayout_file(gds, top, kd, "block: drc_klayout")
        res["drc_klayout"] = {"count": n, "rules": rules}
        times["drc_klayout"] = round(time.time() - s, 1)
        say(f"  {n} errors")
        say("extraction and netgen LVS")
        s = time.time()
        ld = d / "lvs"
        ld.mkdir()
        ref = ld / f"{top}.ref.spice"
        res["reference"] = reference_netlist(verilog, ref, top)
        lvs_net, pex_net = verify.extract(gds, top, ld, "block: extraction")
        res["pex_netlist"] = str(pex_net)
        ok, verdict = verify.netgen(lvs_net, ref, top, ld, "block: lvs")
        res["lvs"] = {"match": ok, "verdict": verdict, "report": str(ld / "lvs.rpt")}
        times["lvs"] = round(time.time() - s, 1)
        say(f"  {verdict}")
        say("OpenSTA with our Liberty")
        s = time.time()
        res["sta"] = sta(verilog, top, d)
        times["sta"] = round(time.time() - s, 1)
    except LatchshiftError:
        if not os.environ.get("LATCHSHIFT_KEEP"):      # keep a failed run's files to look at
            shutil.rmtree(d, ignore_errors=True)
        raise
    times["total"] = round(time.time() - t0, 1)
    res["times_s"] = times
    res["liberty"] = sorted(str(p.relative_to(ROOT)) for g in ("cells/*/*.lib", "lib/*.lib") for p in ROOT.glob(g))
    (d / "result.json").write_text(json.dumps(res, indent=1))
    return res


STA_PERIOD_NS, STA_SLEW_NS, STA_LOAD_PF = 10.0, 0.06, 0.005   # a virtual clock, input ramps, output loads


def sta(verilog: Path, top: str, d: Path, period: float = STA_PERIOD_NS, slew: float = STA_SLEW_NS,
        load: float = STA_LOAD_PF, spef: Path | None = None, suffix: str = "") -> dict:
    """OpenSTA on the block's netlist with each of our Liberty files (and the parasitics of spef, if given):
    the worst path's arrival (max, min) per corner; decks and logs are d/sta_<corner><suffix>.*"""
    tool("sta")
    out = {}
    libs = sorted((ROOT / "lib").glob("*.lib"))
    if not libs:
        raise LatchshiftError(f"{top}: no Liberty in {ROOT / 'lib'} for OpenSTA")
    for lib in libs:
        tag = lib.stem.split("__")[-1]
        name = f"sta_{tag}{suffix}"
        script = render("block_sta.tcl.j2", d / f"{name}.tcl", lib=lib, verilog=verilog, top=top,
                        period=period, slew=slew, load=load, spef=spef)
        log = run(["sta", "-no_init", "-exit", str(script)], d, d / f"{name}.log", f"{top}: sta {tag}")
        bad = [l for l in log.splitlines() if re.match(r"\s*(Error|Warning)\b", l)]
        arr = [float(x) for x in re.findall(r"^\s*([0-9][0-9.]*)\s+data arrival time", log, re.M)]
        if bad or len(arr) != 2:
            raise LatchshiftError(f"{top}: sta {tag}: {bad[0] if bad else 'no path reported'} ({d / f'{name}.log'})")
        out[tag] = {"max_arrival_ns": arr[0], "min_arrival_ns": arr[1], "log": str(d / f"{name}.log")}
    return out


def report(result: Path | None = None, dest: Path = REPORT) -> str:
    src = Path(result) if result else BUILD / "block" / "result.json"
    if not src.is_file():
        raise LatchshiftError(f"{src}: no block result (run: python -m latchshift.block run)")
    r = json.loads(src.read_text())
    f = r["facts"]
    t = template()
    logic = {m: n for m, n in f["by_master"].items() if cells.get(m).kind not in ("tap", "fill")}
    fill = {m: n for m, n in f["by_master"].items() if cells.get(m).kind == "fill"}
    core_w = max(n * step for _, _, _, n, step in f["rows"])
    a = area_facts(f)
    core_area, logic_area = a["core_area_um2"], a["cell_area_um2"]
    lines = [
        "# Routed block of the row cells",
        "",
        "Written by `python -m latchshift.block report` from the last `python -m latchshift.block run`",
        "(flow/block.v placed and routed by the one flow, templates/flow.tcl.j2, on our site, tracks and tap",
        "pitch; DRC and LVS of the merged GDS). Numbers measured, not edited.",
        "",
        "Rows: the VDDL cells are fenced into a band of VDDL rows (flow/rows.tcl), whose taps and fillers are",
        "the VDDL-track variants; the other rows hold the VDDH cells and leave met2 free. PDN: VDDH / VSS",
        "followpins on met1 (pdngen); met4 straps for VDDH, VSS and VDDL (pdngen); the VDDL rows' met2 rails",
        "(over the cells' abutting VDDL track) are added to the VDDL special net by flow/pdn.tcl before",
        "pdngen, which then drops the VDDL straps onto them with met2-met4 via stacks.",
        "",
        "| item | value |",
        "|---|---|",
        f"| die | {f['die_um'][0]:.2f} x {f['die_um'][1]:.2f} um = {f['die_area_um2']:.1f} um2 |",
        f"| core (rows) | {len(f['rows'])} rows x {core_w:.2f} um = {core_area:.1f} um2; logic and tie cells "
        f"fill {100 * logic_area / core_area:.0f} % of it |",
        f"| VDDL rows | {r['vddl_rows'][0]} of {r['vddl_rows'][1]} |",
        f"| instances (all) | {f['instances']} |",
        f"| logic and tie cells | {sum(logic.values())} ({', '.join(f'{m} x{n}' for m, n in logic.items())}) |",
        f"| tap cells | {', '.join(f'{m} x{n}' for m, n in f['by_master'].items() if cells.get(m).kind == 'tap')}; "
        f"farthest row point from a tap: "
        f"{r['tap_max_distance_um']} um (limit {t['tap']['latchup_max_um']} um) |",
        f"| fill cells | {sum(fill.values())} ({', '.join(f'{m} x{n}' for m, n in fill.items())}) |",
        f"| detailed-router violations | {r['router_violations']} |",
        f"| Magic DRC (full) | {r['drc_magic']['count']} errors |",
        f"| KLayout DRC (sky130A_mr.drc, feol beol offgrid) | {r['drc_klayout']['count']} errors |",
        f"| netgen LVS vs flow/block.v + CDL | {r['lvs']['verdict']} |",
        f"| run time | {r['times_s']['total']} s (OpenROAD {r['times_s']['openroad']} s, Magic DRC "
        f"{r['times_s']['drc_magic']} s, KLayout DRC {r['times_s']['drc_klayout']} s, LVS {r['times_s']['lvs']} s) |",
        "",
    ]
    for deck in ("drc_magic", "drc_klayout"):
        if r[deck]["rules"]:
            lines.append(f"{deck} rules: " + ", ".join(f"{w} x{n}" for w, n in r[deck]["rules"]))
            lines.append("")
    lines.append(f"Timing (OpenSTA, our Liberty, netlist delays without wire parasitics; inputs {STA_SLEW_NS} ns "
                 f"ramps, outputs {STA_LOAD_PF} pF, all against a {STA_PERIOD_NS} ns virtual clock):")
    lines.append("")
    for tag, v in r["sta"].items():
        lines.append(f"- {tag}: longest path arrival {v['max_arrival_ns']} ns, shortest {v['min_arrival_ns']} ns")
    lines.append("")
    text = "\n".join(lines)
    write_atomic(dest, text)
    return text


def write_atomic(dest: Path, text: str) -> None:
    """A report written whole or not at all (a temporary file beside it, then renamed)."""
    dest.parent.mkdir(parents=True, exist_ok=True)
    tmp = dest.with_name(dest.name + ".tmp")
    tmp.write_text(text)
    os.replace(tmp, dest)


def main(argv: list[str]) -> int:
    usage = "usage: python -m latchshift.block run | report"
    if argv not in (["run"], ["report"]):
        print(usage, file=sys.stderr)
        return 2
    try:
        if argv == ["run"]:
            with locked(BUILD / "block"):
                r = run_block(BUILD / "block")
            ok = (r["drc_magic"]["count"] == 0 and r["drc_klayout"]["count"] == 0 and r["lvs"]["match"])
            say(f"{'pass' if ok else 'FAIL'}: Magic DRC {r['drc_magic']['count']}, KLayout DRC "
                f"{r['drc_klayout']['count']}, LVS: {r['lvs']['verdict']} ({r['times_s']['total']} s)")
            return 0 if ok else 1
        with locked(BUILD / "block"):
            print(report())
    except LatchshiftError as e:
        print(f"latchshift: error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
