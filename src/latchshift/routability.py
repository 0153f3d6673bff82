"""Routability of the library in real blocks, and reports/routability.md.

    python -m latchshift.routability gcd       # gcd's logic: synthesis, place and route, DRC, LVS, STA
    python -m latchshift.routability run       # gcd, the test block, the configuration array, the LUT, the LE
                                               # (each reused while its inputs are unchanged) and ORFS's gcd on
                                               # the kit's hs cells; facts into build/routability/result.json
    python -m latchshift.routability report    # reports/routability.md from that result

gcd's logic is the design ORFS ships ($FLOW_HOME/designs/src/gcd/gcd.v, read where it lies, never copied),
synthesized by yosys (templates/gcd_synth.ys.j2) onto our VDDH logic cells with its flip-flops cut into ports
(Q an input, D an output: the library has no VDDH flip-flop yet), then placed and routed on our site and
tracks by the one flow every block uses (lut.build: templates/flow.tcl.j2 with the [gcd] section), checked by
Magic DRC (full), the kit's KLayout deck and netgen LVS against the netlist composed from the cells' CDL, and
timed by OpenSTA with parasitics extracted by OpenRCX from the routed layout (the kit platform's rules).

The report's build facts (utilization, areas, router iterations and violations, DRC, LVS, wire length) are
compared in make test with each block's fresh build (`compare`); run times are reported, never compared.
"""
from __future__ import annotations

import json
import os
import re
import sys
import time
from pathlib import Path

from . import block, cells, lut
from .config import BUILD, ROOT, TEMPLATES, LatchshiftError, pdk_root, template, tool
from .tools import render, run

TOP = "gcd"
WORK = BUILD / TOP
RESULT = BUILD / "routability" / "result.json"
REPORT = ROOT / "reports" / "routability.md"
LOGIC_KINDS = ("inv", "buf", "nand2", "nor2")


def say(msg: str) -> None:
    print(f"[routability] {msg}", flush=True)


def settings() -> dict:
    return template()["gcd"]


def source() -> Path:
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise LatchshiftError("FLOW_HOME is not set: point it at the flow folder holding designs/src/gcd")
    p = Path(home) / "designs" / "src" / TOP / f"{TOP}.v"
    if not p.is_file():
        raise LatchshiftError(f"{p}: ORFS's gcd design is missing")
    return p


def liberty(corner: str = "tt") -> Path:
    libs = sorted((ROOT / "lib").glob(f"*__{corner}_*.lib"))
    if len(libs) != 1:
        raise LatchshiftError(f"lib/: expected one Liberty file of corner {corner}, found {[p.name for p in libs]}")
    return libs[0]


def allowed_cells() -> list[str]:
    """The cells synthesis may use: VDDH logic cells (no VDDL track)."""
    return [n for n in cells.names() if cells.get(n).kind in LOGIC_KINDS and not cells.get(n).vddl_track]


# ----- synthesis -----------------------------------------------------------------------------------
def synthesize(d: Path) -> Path:
    """d/gcd.v: gcd's logic on our VDDH cells, one plain identifier per net, no assign."""
    tool("yosys")
    lib = liberty("tt")
    allowed = allowed_cells()
    in_lib = re.findall(r'^\s*cell \("(\w+)"\)', lib.read_text(), re.M)
    prefix = template()["library"]["prefix"]
    raw = d / f"{TOP}_yosys.v"
    script = render("gcd_synth.ys.j2", d / "synth.ys", source=source(), top=TOP, liberty=lib,
                    allowed=allowed, dont_use=[c for c in in_lib if c not in allowed],
                    tiehi=f"{prefix}tiehi", tielo=f"{prefix}tielo", buffer=f"{prefix}buf_1", out=raw)
    # abc hangs where TERM is unset and TMPDIR is long
    env_tmp = {"TMPDIR": "/tmp"}
    old = {k: os.environ.get(k) for k in env_tmp}
    os.environ.update(env_tmp)
    try:
        run(["yosys", "-q", "-l", str(d / "yosys.log"), "-s", str(script)], d, d / "yosys.out", f"{TOP}: yosys")
    finally:
        for k, v in old.items():
            if v is None:
                os.environ.pop(k, None)
            else:
                os.environ[k] = v
    out = d / f"{TOP}.v"
    out.write_text(clean_netlist(raw.read_text(), str(raw)))
    return out


def clean_netlist(text: str, where: str) -> str:
    """Escaped names (\\dpath.a_reg$out.q_3_ ) become plain identifiers (netgen merges escaped names); input
    ports that reach no instance (the clock of the cut flip-flops) are dropped; no assign may remain."""
    text = re.sub(r"^\s*/\*.*?\*/\s*$", "", text, flags=re.M)
    text = re.sub(r"\\(\S+) ", lambda m: re.sub(r"[^A-Za-z0-9_]", "_", m.group(1)), text)
    if re.search(r"^\s*assign\b", text, re.M):
        raise LatchshiftError(f"{where}: the synthesized netlist still has assign statements")
    body = re.search(r"\)\s*;(.*)endmodule", text, re.S).group(1)
    used = set(re.findall(r"\.\w+\((\w+)\)", body))
    unused = [p for p in re.findall(r"^\s*input (\w+)\s*;", text, re.M) if p not in used]
    for p in unused:
        text = re.sub(rf"^\s*(input|wire) {p}\s*;\n", "", text, flags=re.M)
        text = re.sub(rf"(?<=[(,\s]){p}\s*,\s*", "", text, count=1)
    return text


def ports(v: Path) -> tuple[list[str], list[str]]:
    text = v.read_text()
    return re.findall(r"^\s*input (\w+)\s*;", text, re.M), re.findall(r"^\s*output (\w+)\s*;", text, re.M)


def design(v: Path) -> dict:
    """gcd as lut.build takes it."""
    _, insts = block.read_verilog(v, TOP)
    ins, outs = ports(v)
    return {"top": TOP, "instances": insts, "inputs": ins, "outputs": outs, "settings": settings(),
            "title": "gcd's logic (ORFS's design) on latchshift's VDDH cells, flip-flops cut into ports, "
                     "written by latchshift.routability",
            "sources": [TEMPLATES / "gcd_synth.ys.j2", Path(__file__)],
            "pex": False}           # its timing comes from OpenRCX (sta): no Magic parasitic netlist


# ----- parasitics and timing ------------------------------------------------------------------------
def rcx_rules() -> Path:
    p = block.kit_tech_lef().parents[1] / "rcx_patterns.rules"
    if not p.is_file():
        raise LatchshiftError(f"{p}: the kit platform's OpenRCX rules are missing")
    return p


def sta(d: Path, v: Path) -> dict:
    """OpenRCX on the routed database, then OpenSTA with each of our Liberty files, with and without the
    extracted parasitics: the worst arrival (max, min) of each."""
    s = settings()
    sd = d / "sta"
    sd.mkdir(exist_ok=True)
    spef = sd / f"{TOP}.spef"
    paths = {k: d / "tech" / n for k, n in (("tech_lef", "sky130hs_wells.tlef"), ("site_lef", "site.lef"),
                                             ("lib_lef", "library.lef"))}
    script = render("block_rcx.tcl.j2", sd / "rcx.tcl", odb=d / f"{TOP}.odb", rules=rcx_rules(), spef=spef, **paths)
    run(["openroad", "-exit", "-no_init", str(script)], sd, sd / "rcx.log", f"{TOP}: openrcx")
    if not spef.is_file() or spef.stat().st_size == 0:
        raise LatchshiftError(f"{TOP}: OpenRCX wrote no SPEF ({sd / 'rcx.log'})")
    runs = {kind: block.sta(v, TOP, sd, s["sta_period_ns"], s["sta_slew_ns"], s["sta_load_pf"], spef=sp,
                            suffix=f"_{kind}")
            for kind, sp in (("wires", spef), ("no_wires", None))}
    return {tag: {kind: runs[kind][tag] for kind in runs} for tag in runs["wires"]}


def gcd(out: Path | None = None) -> dict:
    """Synthesis, the block's build (reused while unchanged) and its timing; the result with "sta"."""
    d = Path(out) if out else WORK
    pdk_root()
    source()
    syn = BUILD / "gcd_synth" if out is None else d.parent / f"{d.name}_synth"
    syn.mkdir(parents=True, exist_ok=True)
    say("gcd: synthesis (yosys) onto the VDDH logic cells")
    v = synthesize(syn)
    dz = design(v)
    say(f"gcd: {len(dz['instances'])} cells; place, route, DRC, LVS")
    res = lut.ensure_built(d, dz)          # holds the run folder's lock while it builds
    with block.locked(d):
        if "sta" not in res:
            say("gcd: OpenRCX and OpenSTA")
            res["sta"] = sta(d, d / f"{TOP}.v")
            (d / "result.json").write_text(json.dumps(res, indent=1))
    return res


# ----- the report -----------------------------------------------------------------------------------
def facts(name: str, res: dict) -> dict:
    """A block's build facts from its result.json (block.run_block's or lut.build's)."""
    a = block.area_facts(res["facts"])
    return {"block": name, "utilization_setting_pct": template()[name]["utilization"], **a,
            "die_um": res["facts"]["die_um"], "vddl_rows": res["vddl_rows"],
            "router_iterations": res["router"]["iterations"], "router_violations": res["router"]["violations"],
            "wirelength_um": res["router"]["wirelength_um"], "drc_magic": res["drc_magic"]["count"],
            "drc_klayout": res["drc_klayout"]["count"], "lvs": res["lvs"]["verdict"],
            "openroad_cpu_s": res["times_s"].get("openroad_cpu"), "openroad_wall_s": res["times_s"]["openroad"]}


BLOCKS = (("gcd", "gcd"), ("block", "block"), ("cfgarray", "cfgarray"), ("lut", "lut"), ("le", "le"), ("tile", "tile"))


def fact_row(f: dict) -> str:
    """The compared columns of one block's row."""
    lvs = "match" if "match uniquely" in f["lvs"] else f["lvs"]
    vr = f"{f['vddl_rows'][0]} of {f['vddl_rows'][1]}" if f["vddl_rows"][0] else f"0 of {f['vddl_rows'][1] or '-'}"
    return (f"| {f['block']} | {f['utilization_setting_pct']} | {f['utilization_pct']} | {f['cells']} | {f['taps']} | "
            f"{f['cell_area_um2']} | {f['core_area_um2']} | {f['die_um'][0]:.2f} x {f['die_um'][1]:.2f} | {vr} | "
            f"{f['router_iterations']} | {f['router_violations']} | {f['wirelength_um']} | {f['drc_magic']} | "
            f"{f['drc_klayout']} | {lvs} |")


HEADER = ("| block | utilization setting (%) | cells + taps / core (%) | cells | taps | cell area (um2) | "
          "core (um2) | die (um) | VDDL rows | router iterations | router violations | wire length (um) | "
          "Magic DRC | KLayout DRC | LVS |")


def compare(name: str, res: dict, report: Path = REPORT) -> list[str]:
    """The committed report's row of block name against a fresh build's facts: [] when equal."""
    return compare_row(name, fact_row(facts(name, res)), HEADER, report)


def compare_row(name: str, want: str, header: str, report: Path = REPORT) -> list[str]:
    """The row of name in the committed report's table under header against want: [] when equal."""
    if not report.is_file():
        return [f"{report}: missing (make routability)"]
    lines = report.read_text().splitlines()
    if header not in lines:
        return [f"{report}: no table '{header[:40]}...' (make routability)"]
    table = []
    for ln in lines[lines.index(header) + 2:]:
        if not ln.startswith("|"):
            break
        table.append(ln)
    rows = [ln for ln in table if ln.startswith(f"| {name} |")]
    if rows != [want]:
        return [f"{report.name}: row of {name} is {rows}, a fresh build gives {want!r}"]
    return []


def min_utilization(name: str) -> float:
    """The utilization (logic and taps over the core, %) block name must route clean at: the tile's own
    limit for the tile, the real-block limit for the others."""
    lim = template()["routability"]
    return lim["min_tile_utilization_pct"] if name == "tile" else lim["min_utilization_pct"]


def gates(f: dict) -> list[str]:
    """A block's facts against the limits of [routability]: [] when every gate passes, else one line each."""
    lim = template()["routability"]
    bad = []
    if f["utilization_pct"] < min_utilization(f["block"]):
        bad.append(f"{f['block']}: utilization {f['utilization_pct']} % below {min_utilization(f['block'])} %")
    if f["router_violations"] > lim["max_router_violations"]:
        bad.append(f"{f['block']}: router {f['router_violations']} violations (limit {lim['max_router_violations']})")
    return bad + drc_lvs_gates(f["block"], f)


def drc_lvs_gates(name: str, f: dict) -> list[str]:
    """Magic and KLayout DRC counts against max_drc_errors and LVS, of a block or an assembly."""
    lim = template()["routability"]
    bad = [f"{name}: {deck} {f[deck]} errors (limit {lim['max_drc_errors']})"
           for deck in ("drc_magic", "drc_klayout") if f[deck] > lim["max_drc_errors"]]
    if "Circuits match uniquely" not in f["lvs"]:
        bad.append(f"{name}: lvs: {f['lvs']}")
    return bad


def check_block(name: str, res: dict, def_path: Path) -> list[str]:
    """A fresh build of block name: every cell in its kind of row (from the DEF) and its row of the
    committed report equal to its facts. [] when both hold."""
    bad = block.row_kind_violations(block.def_facts(def_path))[:5]
    return bad + compare(name, res)


def collect(kit: dict | None = None) -> dict:
    """Every block's facts and the kit's gcd: gcd, the LUT and the LE reused while their inputs are unchanged
    (their build keys), the test block and the configuration array built afresh in build/routability/."""
    from . import cfgarray, kitflow, le, macro, tile
    out = {"blocks": []}
    here = BUILD / "routability"
    builds = {
        "gcd": lambda: gcd(),
        "block": lambda: block.run_block(here / "block"),
        "cfgarray": lambda: cfgarray.flow(here / "cfgarray"),
        "lut": lambda: lut.ensure_built(),
        "le": lambda: le.ensure_built(),
        "tile": lambda: tile.ensure_built(),
    }
    built = {}
    for name, _ in BLOCKS:
        say(f"{name}: build" + (" (reused if unchanged)" if name in ("gcd", "lut", "le", "tile") else ""))
        res = built[name] = builds[name]()
        f = facts(name, res)
        if name == "gcd":
            f["sta"] = res["sta"]
        out["blocks"].append(f)
    say("macro2x2: four tiles abutted, DRC and LVS (reused if unchanged)")
    out["assembly"] = assembly_facts(built["tile"], macro.ensure_built())
    if kit is None:
        say("ORFS's gcd on the kit's sky130hs cells")
        kit = kitflow.run(BUILD / "routability" / "kit_gcd", settings()["threads"])
    out["kit"] = kit
    return out


ASSEMBLY_HEADER = ("| assembly | tiles | LUT4s | die (um) | area (um2) | area per LUT4 (um2) | instances | "
                   "Magic DRC | KLayout DRC | LVS |")


def assembly_facts(tres: dict, mres: dict) -> list[dict]:
    """The tile alone and the 2x2 macro of four abutted tiles, from their build results: size, area per LUT4,
    instances (the macro's counted in its assembled layout), DRC, LVS and the checks' CPU seconds."""
    from . import tile
    W, H = tres["facts"]["die_um"]
    out = []
    for name, n, die, inst, r in (("tile", 1, [W, H], tres["facts"]["instances"], tres),
                                  ("macro2x2", 4, mres["die_um"], mres["instances"], mres)):
        area = round(die[0] * die[1], 1)
        out.append({"assembly": name, "tiles": n, "luts": n * tile.LUTS, "die_um": die, "area_um2": area,
                    "area_per_lut_um2": round(area / (n * tile.LUTS), 1), "instances": inst,
                    "drc_magic": r["drc_magic"]["count"], "drc_klayout": r["drc_klayout"]["count"],
                    "lvs": r["lvs"]["verdict"],
                    "check_cpu_s": {k: r["times_s"].get(f"{k}_cpu") for k in ("drc_magic", "drc_klayout", "lvs")}})
    return out


def assembly_row(a: dict) -> str:
    """The compared columns of the tile's or the macro's row."""
    lvs = "match" if "match uniquely" in a["lvs"] else a["lvs"]
    return (f"| {a['assembly']} | {a['tiles']} | {a['luts']} | {a['die_um'][0]:.2f} x {a['die_um'][1]:.2f} | "
            f"{a['area_um2']} | {a['area_per_lut_um2']} | {a['instances']} | {a['drc_magic']} | {a['drc_klayout']} | "
            f"{lvs} |")


def assembly_gates(a: dict) -> list[str]:
    """The tile's or the macro's DRC counts and LVS against [routability]'s limits: [] when they pass."""
    return drc_lvs_gates(a["assembly"], a)


def write_report(r: dict, dest: Path = REPORT) -> str:
    t = template()
    g = t["gcd"]
    k = r["kit"]
    lines = [
        "# Routability: the library in real blocks",
        "",
        "Written by `make routability` (`python -m latchshift.routability run` and `report`); numbers measured,",
        "not edited. Each block is placed and routed by OpenROAD on our site and tracks with the one flow",
        "(templates/flow.tcl.j2): the cells that draw from VDDL are fenced into a band of VDDL rows, the only",
        "rows with the met2 VDDL rail; every other row leaves met2 to the router. gcd's logic is ORFS's gcd",
        "synthesized by yosys onto our VDDH logic cells with its flip-flops cut into ports (no VDDL cell: no",
        "VDDL row). Utilization = logic and tap cells over the core rows. make test rebuilds every block and",
        "compares its row below with this report (run times are not compared).",
        "",
        HEADER,
        "|" + "---|" * (HEADER.count("|") - 1),
    ]
    for f in r["blocks"]:
        lines.append(fact_row(f))
    lines += [
        "",
        "Run time (OpenROAD from floorplan to detailed route; this machine, shared with the other builds):",
        "",
        "| block | OpenROAD CPU (s) | OpenROAD wall (s) | threads |",
        "|---|---|---|---|",
    ]
    for f in r["blocks"]:
        lines.append(f"| {f['block']} | {f['openroad_cpu_s']} | {f['openroad_wall_s']} | {t[f['block']]['threads']} |")
    lines += [
        "",
        "## Beside ORFS's gcd on the kit's cells",
        "",
        "| design | cells | taps | cell area (um2) | core (um2) | cells + taps / core (%) | router iterations | "
        "router violations | wire length (um) | OpenROAD CPU (s) | OpenROAD wall (s) |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
        f"| gcd, ours ({g['utilization']} % setting) | " + _ours_kit_cols(r["blocks"][0]) + " |",
        f"| gcd, ORFS on {k['platform']} (CORE_UTILIZATION {k['core_utilization_setting']}) | {k['cells']} | "
        f"{k['taps']} | {k['cell_area_um2']} | {k['core_area_um2']} | {k['utilization_pct']} | "
        f"{k['router_iterations']} | {k['router_violations']} | {k['wirelength_um']} | {k['openroad_cpu_s']} | "
        f"{k['openroad_wall_s']} |",
        "",
        "ORFS's row is its own flow as shipped (its synthesis keeps the flip-flops, which ours cuts into ports),",
        "so cell counts and areas differ in kind; the router's effort is the comparison.",
        "",
        f"gcd's timing (OpenSTA, inputs {g['sta_slew_ns']} ns ramps, outputs {g['sta_load_pf']} pF, a "
        f"{g['sta_period_ns']} ns virtual clock; wires: parasitics extracted by OpenRCX from the routed layout):",
        "",
        "| corner | longest arrival, wires (ns) | without wires (ns) | shortest arrival, wires (ns) |",
        "|---|---|---|---|",
    ]
    for tag, v in r["blocks"][0]["sta"].items():
        lines.append(f"| {tag} | {v['wires']['max_arrival_ns']} | {v['no_wires']['max_arrival_ns']} | "
                     f"{v['wires']['min_arrival_ns']} |")
    lim = t["routability"]
    tl = next(f for f in r["blocks"] if f["block"] == "tile")
    lines += [
        "",
        "## The tile and the 2x2 macro",
        "",
        f"The logic tile (latchshift.tile: one LUT4 with its CPN level-converting flip-flop, connection boxes over "
        f"W0..3 / S0..3, a disjoint switch box of 4 tracks per side, four output switches, the 8 x 8 configuration "
        f"array and the configuration feed-throughs) is the block `tile` above: its VDDL rows interleaved with "
        f"its VDDH rows (vddl_band = \"{t['tile']['vddl_band']}\"), {tl['vddl_rows'][0]} of {tl['vddl_rows'][1]} rows "
        f"VDDL, in pairs that share a VDDH rail, every VDDL pair beside a VDDH pair. The configuration latches "
        f"sit in the VDDH rows; the LUT, the flip-flop, the switches, the decoders and the feed-throughs in the "
        f"VDDL rows. The 2x2 macro is four such tiles abutted by klayout.db (latchshift.macro), checked as one "
        f"layout: Magic DRC (full), the kit's KLayout deck, netgen LVS against the macro netlist composed from "
        f"the cells' CDL. make test rebuilds both and compares these rows.",
        "",
        ASSEMBLY_HEADER,
        "|" + "---|" * (ASSEMBLY_HEADER.count("|") - 1),
    ]
    for a in r["assembly"]:
        lines.append(assembly_row(a))
    lines += ["", "Check CPU time (each tool's own CPU seconds, all its threads; not compared):", "",
              "| assembly | Magic DRC (s) | KLayout DRC (s) | extraction and LVS (s) |", "|---|---|---|---|"]
    for a in r["assembly"]:
        c = a["check_cpu_s"]
        lines.append(f"| {a['assembly']} | {c['drc_magic']} | {c['drc_klayout']} | {c['lvs']} |")
    per_lut = r["assembly"][0]["area_per_lut_um2"]
    lines += ["", "Area per LUT4 beside two published sky130 FPGA tiles (their figures as issue 15 cites them, "
              "not measured here):", "",
              "| tile | what it holds | area per LUT4 (um2) |", "|---|---|---|",
              f"| latchshift tile (measured, this build) | 1 LUT4 + CPN-LCFF, 4 tracks per side, 64 latch bits "
              f"(57 used) | {per_lut} |",
              f"| FABulous LUT4AB on sky130 hd | 8 LUT4 + flip-flops, a wide channel, 616 latch bits | "
              f"{lim['anchor_fabulous_lut4ab_um2_per_lut']} |",
              f"| SOFA HD | 40-track channel, scan-chain configuration | {lim['anchor_sofa_hd_um2_per_lut']} |"]
    lines += ["", "## Goals", "", "Targets from tech/template.toml [routability]; an unmet goal is listed by make test "
              "at its end (`python -m latchshift.unmet`).", "",
              "| goal | target | measured | status |", "|---|---|---|---|"]
    for goal, target, got, met in goals(r):
        lines.append(f"| {goal} | {target} | {got} | {'met' if met else 'unmet'} |")
    lines.append("")
    text = "\n".join(lines)
    block.write_atomic(dest, text)
    return text


def goals(r: dict) -> list[tuple[str, str, str, bool]]:
    """(goal, target, measured, met) of [routability]'s goals from a collected result."""
    lim = template()["routability"]
    by = {f["block"]: f for f in r["blocks"]}
    g = by["gcd"]
    out = [("gcd's logic routes clean at a utilization of at least", f"{lim['goal_gcd_utilization_pct']} %",
            f"{g['utilization_pct']} % ({g['router_violations']} violations)",
            g["utilization_pct"] >= lim["goal_gcd_utilization_pct"] and not gates(g)),
           ("gcd's OpenROAD run (floorplan to detailed route) takes at most", f"{lim['goal_gcd_openroad_wall_s']} s",
            f"{g['openroad_wall_s']} s wall ({template()['gcd']['threads']} threads, {g['openroad_cpu_s']} s CPU)",
            g["openroad_wall_s"] <= lim["goal_gcd_openroad_wall_s"])]
    for name in ("lut", "le", "cfgarray"):
        f = by[name]
        out.append((f"{name} routes clean at a utilization of at least", f"{lim['goal_block_utilization_pct']} %",
                    f"{f['utilization_pct']} % ({f['router_violations']} violations)",
                    f["utilization_pct"] >= lim["goal_block_utilization_pct"] and not gates(dict(f, utilization_pct=100))))
    tl = by["tile"]
    out.append(("tile routes clean at a utilization of at least", f"{lim['goal_tile_utilization_pct']} %",
                f"{tl['utilization_pct']} % ({tl['router_violations']} violations)",
                tl["utilization_pct"] >= lim["goal_tile_utilization_pct"] and not gates(tl)))
    a = r["assembly"][0]
    out.append(("tile area per LUT4 at most", f"{lim['goal_tile_area_per_lut_um2']} um2",
                f"{a['area_per_lut_um2']} um2", a["area_per_lut_um2"] <= lim["goal_tile_area_per_lut_um2"]))
    return out


def _ours_kit_cols(f: dict) -> str:
    return (f"{f['cells']} | {f['taps']} | {f['cell_area_um2']} | {f['core_area_um2']} | {f['utilization_pct']} | "
            f"{f['router_iterations']} | {f['router_violations']} | {f['wirelength_um']} | {f['openroad_cpu_s']} | "
            f"{f['openroad_wall_s']}")


def main(argv: list[str]) -> int:
    usage = "usage: python -m latchshift.routability gcd | run | report"
    if argv not in (["gcd"], ["run"], ["report"]):
        print(usage, file=sys.stderr)
        return 2
    try:
        if argv == ["gcd"]:
            r = gcd()
            say(f"gcd: router violations {r['router_violations']}, Magic DRC {r['drc_magic']['count']}, KLayout "
                f"DRC {r['drc_klayout']['count']}, LVS: {r['lvs']['verdict']}")
        elif argv == ["run"]:
            t0 = time.time()
            r = collect()
            RESULT.parent.mkdir(parents=True, exist_ok=True)
            RESULT.write_text(json.dumps(r, indent=1))
            say(f"facts of {len(r['blocks'])} blocks and the kit's gcd in {RESULT} ({time.time() - t0:.0f} s)")
        else:
            if not RESULT.is_file():
                raise LatchshiftError(f"{RESULT}: no result (run: python -m latchshift.routability run)")
            print(write_report(json.loads(RESULT.read_text())))
    except LatchshiftError as e:
        print(f"latchshift: error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
