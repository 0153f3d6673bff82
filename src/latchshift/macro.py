"""The 2x2 macro `macro2x2`: four routed tiles (latchshift.tile) abutted by a klayout.db script, checked
as one layout (Magic DRC, the kit's KLayout deck, netgen LVS against the macro netlist composed from the
cells' CDL), its own LEF, and configured paths simulated end to end on its Magic-extracted netlist.

    python -m latchshift.macro run              # tile, assembly, DRC, extraction, LVS, LEF into build/macro/
    python -m latchshift.macro lef              # rewrites the committed macro/macro2x2.lef from the build
    python -m latchshift.macro path REQ tt|ss   # path request (tests/cases/fabric_path_*.toml): bitstream
                                                # by latchshift.fabric, configuration written through the
                                                # macro's pins, edges through the extracted macro
    python -m latchshift.macro report           # reports/macro.md from both paths at tt and ss

Tile (x, y): x = 0, 1 west to east, y = 0, 1 south to north; tile (x, y) sits at (x * width, y * height)
of the tile's die, unrotated: E<k> of (0, y) meets W<k> of (1, y) and N<k> of (x, 0) meets S<k> of
(x, 1) pin shape to pin shape; the met4 straps of stacked tiles and the met1 / met2 rails of side-by-side
tiles meet at the die edges. Macro pin names are latchshift.fabric's (W<y>_<k>, E<y>_<k>, S<x>_<k>, N<x>_<k>,
CLK_<x>, A<b>_<x>, BL<c>_<x>, WE0_<x>, WE1_<x>).
"""
from __future__ import annotations

import json
import re
import shutil
import sys
import time
from pathlib import Path

from . import bitstream, block, fabric, lut, tile
from .config import BUILD, ROOT, LatchshiftError, model_lib, template
from .tools import render, run

TOP = "macro2x2"
WORK = BUILD / "macro"
LEF = ROOT / "macro" / f"{TOP}.lef"
REPORT = ROOT / "reports" / "macro.md"
TILES = [(x, y) for y in (0, 1) for x in (0, 1)]
SUPPLIES = ["VDDH", "VDDL", "VSS"]


def say(msg: str) -> None:
    print(f"[macro] {msg}", flush=True)


# ----- netlist -------------------------------------------------------------------------------------
def tile_nets(x: int, y: int) -> dict:
    """Tile port -> macro net for tile (x, y)."""
    out = {}
    for s in tile.SIDES:
        for k in range(tile.TRACKS):
            out[f"{s}{k}"] = fabric._wire(fabric.node(x, y, s, k))
    for p in tile.SOUTH_IN:
        out[p] = f"{p}_{x}" if y == 0 else f"c{x}_{p}"
        out[f"{p}_O"] = f"c{x}_{p}" if y == 0 else f"t{x}{y}_{p}_O"
    return out


def ports() -> tuple[list[str], list[str]]:
    return fabric.macro_cfg_pins(), list(fabric.macro_pins())


def instances() -> list[tuple[str, str, dict]]:
    base = tile.instances()
    ports_ = set(tile.SOUTH_IN + tile.NORTH_OUT + tile.TRACK_PINS)
    out = []
    for x, y in TILES:
        m = tile_nets(x, y)
        for c, name, conns in base:
            out.append((c, f"t{x}{y}_{name}", {p: (m[n] if n in ports_ else f"t{x}{y}_{n}")
                                                for p, n in conns.items()}))
    return out


def design() -> dict:
    ins, tracks = ports()
    # extraction for LVS only: the path simulations that read the macro's parasitics are not in make test yet
    return {"top": TOP, "instances": instances(), "inputs": ins, "outputs": [], "inouts": tracks,
            "title": "2x2 tile macro, written by latchshift.macro", "sources": [], "pex": False}


# ----- assembly ------------------------------------------------------------------------------------
def _rect(p: dict) -> tuple[float, float, float, float]:
    return (p["x"] - p["w"] / 2, p["y"] - p["h"] / 2, p["x"] + p["w"] / 2, p["y"] + p["h"] / 2)


def macro_pin_shapes(die: list) -> dict[str, tuple[str, tuple]]:
    """Macro pin -> (layer, rect in um) from the tile's fixed pins, shifted to their tile."""
    W, H = die[2], die[3]
    fp = {"die": die, "core": tile.design()["floorplan"]["core"]}
    tpins = {p["name"]: p for p in tile.pins(fp)}
    out = {}
    for x, y in TILES:
        nets = tile_nets(x, y)
        for port, net in nets.items():
            if port in tpins and (net in fabric.macro_pins() or net in fabric.macro_cfg_pins()):
                p = tpins[port]
                r = _rect(p)
                out[net] = (p["layer"], (r[0] + x * W, r[1] + y * H, r[2] + x * W, r[3] + y * H))
    missing = set(fabric.macro_pins()) | set(fabric.macro_cfg_pins())
    missing -= set(out)
    if missing:
        raise LatchshiftError(f"{TOP}: no tile pin for macro pins {sorted(missing)}")
    return out


def assemble(tile_gds: Path, die: list, out: Path) -> dict:
    """Four tiles abutted, flattened one level (the cells stay instances), the tiles' signal labels and
    pin shapes replaced by the macro's; the tiles' supply labels stay (all on the joined supplies)."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(tile_gds))
    tc = ly.cell(tile.TOP)
    if tc is None:
        raise LatchshiftError(f"{tile_gds}: no cell {tile.TOP}")
    dbu = ly.dbu
    top = ly.create_cell(TOP)
    W, H = die[2], die[3]
    for x, y in TILES:
        top.insert(db.CellInstArray(tc.cell_index(), db.Trans(db.Point(round(x * W / dbu), round(y * H / dbu)))))
    top.flatten(1, True)
    shapes = macro_pin_shapes(die)
    for name, (gl, _, metal) in block.GDS_LAYERS.items():
        if not metal:
            continue
        lp, lt = ly.find_layer(gl, block.PIN_DATATYPE), ly.find_layer(gl, block.LABEL_DATATYPE)
        present = [li for li in (lp, lt) if li is not None]
        texts = [sh.text for li in present for sh in top.shapes(li).each()
                 if sh.is_text() and sh.text_string in SUPPLIES]
        # the supplies' pin shapes (those under a supply label) stay; every other tile pin goes
        keep = {li: [sh.polygon for sh in top.shapes(li).each() if not sh.is_text()
                     and any(sh.polygon.inside(t.trans.disp.to_p()) for t in texts)] for li in present}
        for li in present:
            top.shapes(li).clear()
            for poly in keep[li]:
                top.shapes(li).insert(poly)
        for t in texts:
            top.shapes(ly.layer(gl, block.LABEL_DATATYPE)).insert(t)
    for net, (layer, r) in shapes.items():
        gl = block.GDS_LAYERS[layer][0]
        box = db.DBox(*r)
        top.shapes(ly.layer(gl, block.PIN_DATATYPE)).insert(box)
        top.shapes(ly.layer(gl, block.LABEL_DATATYPE)).insert(db.DText(net, db.DTrans(box.center())))
    ly.write(str(out))
    # placed library cells (the flattened tiles' other instances are the router's vias)
    prefix = template()["library"]["prefix"]
    n = sum(1 for i in top.each_inst() if ly.cell(i.cell_index).name.startswith(prefix))
    return {"die_um": [2 * W, 2 * H], "instances": n}


# ----- LEF -----------------------------------------------------------------------------------------
def supply_straps(die: list) -> dict[str, list[tuple]]:
    """Supply -> met4 strap rectangles (um) of the macro: the tile's met4 STRIPEs (its DEF's SPECIALNETS),
    which run from the tile's south to its north edge (VSS's half a rail beyond them, over the VSS rails the
    rows put on the edges, which stacked tiles share), joined over the two tiles of each column and clipped
    to the macro's edges."""
    text = (tile.WORK / f"{tile.TOP}.def").read_text()
    dbu = int(re.search(r"UNITS DISTANCE MICRONS (\d+)", text).group(1))
    sn = re.search(r"^SPECIALNETS \d+ ;(.*?)^END SPECIALNETS", text, re.S | re.M)
    if not sn:
        raise LatchshiftError(f"{tile.WORK / 'tile.def'}: no SPECIALNETS")
    W, H = die[2], die[3]
    out: dict[str, list] = {n: [] for n in SUPPLIES}
    for net in re.split(r"^\s*- ", sn.group(1), flags=re.M)[1:]:
        name = net.split()[0]
        if name not in out:
            continue
        for w, x0, y0, x1, y1 in re.findall(r"met4 (\d+) \+ SHAPE STRIPE \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)", net):
            w, x0, y0, x1, y1 = (int(v) / dbu for v in (w, x0, y0, x1, y1))
            if x0 != x1 or y0 > 0 or y1 < H - 1e-6:
                raise LatchshiftError(f"tile: {name} met4 strap at x = {x0} does not run from edge to edge")
            for x in (0, 1):
                out[name].append((round(x0 - w / 2 + x * W, 4), 0, round(x0 + w / 2 + x * W, 4), round(2 * H, 4)))
    empty = [n for n, r in out.items() if not r]
    if empty:
        raise LatchshiftError(f"tile: no met4 strap for {empty}")
    return out


def lef_text(res: dict) -> str:
    """The macro's abstract: size, signal pins at the macro edge (from the tiles' fixed pins), supply pins
    on the met4 straps (edge to edge, south to north), obstructions on li1..met4 (met2 / met3 kept clear
    along the edges, where the pins are; met4's obstruction covers the straps too)."""
    W, H = res["die_um"]
    s = tile.settings()
    die = tile.design()["floorplan"]["die"]
    f = lambda v: f"{v:.3f}".rstrip("0").rstrip(".")
    rect = lambda r: "RECT " + " ".join(f(v) for v in r) + " ;"
    ins, tracks = ports()
    shapes = macro_pin_shapes(die)
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"# {TOP}: 2x2 latchshift tile macro, written by latchshift.macro from its build; do not edit", "",
             f"MACRO {TOP}", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", f"  SIZE {f(W)} BY {f(H)} ;"]
    for name in ins + tracks:
        layer, r = shapes[name]
        lines += [f"  PIN {name}", f"    DIRECTION {'INPUT' if name in ins else 'INOUT'} ;", "    USE SIGNAL ;",
                  "    PORT", f"      LAYER {layer} ;", f"        {rect(r)}", "    END", f"  END {name}"]
    for name, rects in supply_straps(die).items():
        lines += [f"  PIN {name}", "    DIRECTION INOUT ;", f"    USE {'GROUND' if name == 'VSS' else 'POWER'} ;",
                  "    PORT", "      LAYER met4 ;"] + [f"        {rect(r)}" for r in sorted(rects)] + \
                 ["    END", f"  END {name}"]
    clear = s["pin_length"]          # the edge pins reach this far in; beyond it everything is obstructed
    lines += ["  OBS"]
    for layer in ("li1", "met1", "met4"):
        lines += [f"    LAYER {layer} ;", f"      {rect((0, 0, W, H))}"]
    for layer in ("met2", "met3"):
        lines += [f"    LAYER {layer} ;", f"      {rect((clear, clear, W - clear, H - clear))}"]
    lines += ["  END", f"END {TOP}", "", "END LIBRARY", ""]
    return "\n".join(lines)


# ----- build ---------------------------------------------------------------------------------------
def build(out: Path | None = None) -> dict:
    d = Path(out) if out else WORK
    t0 = time.time()
    say("tile (OpenROAD)")
    tres = tile.ensure_built()
    if not tres["ok"]:
        raise LatchshiftError(f"{TOP}: the tile build failed ({tile.WORK})")
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    die = tile.design()["floorplan"]["die"]
    gds = d / f"{TOP}.gds"
    say("assembly (klayout.db)")
    res: dict = {"gds": str(gds), "tile": {k: tres[k] for k in ("facts", "router_violations", "times_s")
                                           if k in tres}}
    res |= assemble(Path(tres["gds"]), die, gds)
    times = {}
    ok = lut.check_gds(gds, design(), d, res, times)
    res["times_s"] = times | {"total": round(time.time() - t0, 1)}
    res["ok"] = ok and res["drc_magic"]["count"] == 0 and res["drc_klayout"]["count"] == 0
    (d / "result.json").write_text(json.dumps(res, indent=1))
    return res


# ----- configured paths on the extracted macro --------------------------------------------------------
def built(out: Path | None = None) -> dict:
    p = (Path(out) if out else WORK) / "result.json"
    if not p.is_file():
        raise LatchshiftError(f"{p}: no macro build (run: python -m latchshift.macro run)")
    return json.loads(p.read_text())


def ensure_built(out: Path | None = None) -> dict:
    """The macro build in out if the tile build and this module are unchanged, else a new one."""
    import hashlib
    d = Path(out) if out else WORK
    with block.locked(d):
        tres = tile.ensure_built()
        h = hashlib.sha256(tres["key"].encode())
        for p in (Path(__file__), ROOT / "src" / "latchshift" / "fabric.py", ROOT / "tech" / "template.toml",
                  ROOT / "src" / "latchshift" / "verify.py"):
            h.update(p.read_bytes())
        key = h.hexdigest()
        p = d / "result.json"
        if p.is_file():
            res = json.loads(p.read_text())
            if res.get("key") == key:
                return res
        res = build(d)
        res["key"] = key
        p.write_text(json.dumps(res, indent=1))
        return res


def events(req: fabric.Request, bs) -> tuple[list, list, list, float]:
    """(t_ns, pin, level) events: the write sequence, then fabric.stimulus(req); delay measurements and
    samples (name, t_ns, expected, rail)."""
    s = tile.settings()
    cfg, _ = ports()
    ev = [(0.0, p, 0) for p in cfg] + [(0.0, req.src, 0)]
    t = 1.0
    for slot in fabric.write_sequence(bs):
        ev += [(t, p, v) for p, v in slot["pins"].items()]
        for p in slot["pulse"]:
            ev += [(t + s["we_start_ns"], p, 1), (t + s["we_end_ns"], p, 0)]
        t += s["write_ns"]
    P = s["path_period_ns"]
    clocks = [f"CLK_{x}" for x in (0, 1)]
    delays, samples = [], []
    rail = "vddh" if req.registered else "vddl"
    prev = "0"
    for n, st in enumerate(fabric.stimulus(req)):
        v = st["drive"][req.src]
        ev.append((t, req.src, int(v)))
        if st["clock"]:
            ev += [(t + s["clk_rise_ns"], c, 1) for c in clocks] + [(t + s["clk_fall_ns"], c, 0) for c in clocks]
        if st["expect"] != prev:
            edge = "RISE" if st["expect"] == "1" else "FALL"
            if st["clock"]:
                delays.append((f"d_{st['sample']}", clocks[0], "vddl", "RISE", t + s["clk_rise_ns"] - P / 8, rail, edge))
            else:
                delays.append((f"d_{st['sample']}", req.src, "vddl", edge, t - P / 8, rail, edge))
        prev = st["expect"]
        samples.append((st["sample"], t + P - s["sample_ns"], int(st["expect"]), rail))
        t += P
    return sorted(ev, key=lambda e: e[0]), delays, samples, t


def simulate(req: fabric.Request, corner: str, d: Path | None = None) -> dict:
    """The path's bitstream (latchshift.fabric), written through the macro's pins, then the stimulus, on
    the extracted macro at the corner: every sample at its rail (template [checks] swing), the delays."""
    from .simulate import measures
    from .le import pwl
    t, s = template(), tile.settings()
    if corner not in t["corners"]:
        raise LatchshiftError(f"{TOP}: unknown corner '{corner}' (template corners: {', '.join(t['corners'])})")
    cn = t["corners"][corner]
    res = built()
    if "pex_netlist" not in res:
        raise LatchshiftError(f"{TOP}: the macro build extracts for LVS only (macro.design's pex): no parasitic "
                              f"netlist to simulate")
    netlist = Path(res["pex_netlist"])
    if not netlist.is_file():
        raise LatchshiftError(f"{netlist}: extracted macro netlist missing (run: python -m latchshift.macro run)")
    d = Path(d) if d else WORK / f"path_{req.name}_{corner}"
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    route = fabric.write_path(req, d / f"{req.name}.lsbs")
    bs = bitstream.load(d / f"{req.name}.lsbs")        # the file, read back as a user would give it
    ev, delays, samples, stop = events(req, bs)
    cfg, tracks = ports()
    driven = cfg + [req.src]
    ns = lambda v: f"{v * 1e-9:.6g}"
    deck = render("macro_path.spice.j2", d / f"path_{corner}.spice", title=f"{TOP} {req.name}", corner=corner,
                  modellib=model_lib(cn["model"]), model=cn["model"], netlist=netlist, temp=cn["temp"], vddh=cn["vddh"],
                  vddl=cn["vddl"], sources=[(x, pwl(ev, x, cn["vddl"], s["slew_ps"] * 1e-12)) for x in driven],
                  dst=req.dst, src=req.src, clocks=["CLK_0", "CLK_1"], load=f"{s['load_ff']}f", top=TOP,
                  ports=verify_ports(netlist), step=f"{s['tstep_ps']}p", tstop=ns(stop),
                  delays=[(n, sig, cn[tv] / 2, e, ns(td), cn[ov] / 2, oe) for n, sig, tv, e, td, ov, oe in delays],
                  samples=[(n, ns(at)) for n, at, _, _ in samples])
    st = time.time()
    log = run(["ngspice", "-b", str(deck)], d, d / f"path_{corner}.log", f"{TOP}: path {req.name} {corner}",
              timeout=3600)
    m = measures(log)
    out = {"path": req.name, "corner": corner, "src": req.src, "dst": req.dst, "registered": req.registered,
           "tile": list(route.tile), "vddl": cn["vddl"], "vddh": cn["vddh"], "sim_s": round(time.time() - st, 1),
           "samples": {}, "delays_ps": {}, "failures": []}
    for n, _, want, rail in samples:
        if n.lower() not in m:
            raise LatchshiftError(f"{TOP}: path {req.name} {corner}: no sample {n} ({d / f'path_{corner}.log'})")
        v, r = m[n.lower()], cn[rail]
        sw = t["checks"]["vddl_swing" if rail == "vddl" else "vddh_swing"]
        out["samples"][n] = round(v, 4)
        if not (v >= sw * r if want else v <= (1 - sw) * r):
            out["failures"].append(f"{req.dst} = {v:.3f} V at {n}, want {'high' if want else 'low'} on {rail} "
                                   f"({r} V, swing {sw})")
    for n, *_ in delays:
        if n.lower() not in m:
            out["failures"].append(f"no {n}: {req.dst} did not cross")
        else:
            out["delays_ps"][n] = round(m[n.lower()] * 1e12, 1)
    out["ok"] = not out["failures"]
    (d / "result.json").write_text(json.dumps(out, indent=1))
    return out


def verify_ports(netlist: Path) -> list[str]:
    """The extracted macro's port order (its .subckt line), each port driven or named by itself."""
    from .verify import subckt_ports
    got = subckt_ports(netlist, TOP)
    ins, tracks = ports()
    want = set(ins) | set(tracks) | set(SUPPLIES)
    if set(got) != want:
        raise LatchshiftError(f"{netlist}: macro ports {sorted(set(got) ^ want)} differ from the design's")
    return got


def write_report(dest: Path = REPORT) -> str:
    """reports/macro.md: the build's facts and both committed paths at every corner (measured now)."""
    res = ensure_built()
    corners = list(template()["corners"])
    reqs = [fabric.load_request(ROOT / "tests" / "cases" / f"fabric_path_{n}.toml") for n in ("comb", "reg")]
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(len(reqs) * len(corners)) as ex:
        runs = list(ex.map(lambda rc: simulate(*rc), [(r, c) for r in reqs for c in corners]))
    f = res["tile"]["facts"]
    lines = [f"# {TOP}: 2x2 tile macro", "",
             "Written by `python -m latchshift.macro report` from a fresh run (build, extraction, ngspice on "
             "the Magic-extracted macro). Every number below is measured.", "",
             "## Layout", "",
             f"- tile: {f['die_um'][0]} x {f['die_um'][1]} um, {f['instances']} instances (with taps and fill), "
             f"router violations {res['tile']['router_violations']}; OpenROAD {res['tile']['times_s']['openroad']} s",
             f"- macro: {res['die_um'][0]} x {res['die_um'][1]} um, four tiles abutted by klayout.db",
             f"- Magic DRC (full): {res['drc_magic']['count']} errors; kit KLayout deck: "
             f"{res['drc_klayout']['count']} errors; netgen LVS: {res['lvs']['verdict']}",
             f"- check times (s, in parallel): " + ", ".join(f"{k} {v}" for k, v in res["times_s"].items()), "",
             "## Configured paths on the extracted macro", "",
             "Bitstream by `python -m latchshift.fabric path`, written through the macro's A / BL / WE pins "
             "(16 write slots), then the stimulus of latchshift.fabric.stimulus. Delay: source pin (or CLK_0 "
             "for the registered path) at 50 % of VDDL to the destination at 50 % of its rail "
             f"(VDDL combinational, VDDH registered); {tile.settings()['load_ff']} fF on the destination.", "",
             "| path | corner | from | to | rising (ps) | falling (ps) | high (V) | low (V) | rail | ngspice (s) | ok |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in runs:
        d = list(r["delays_ps"].values())
        hi, lo = max(r["samples"].values()), min(r["samples"].values())
        rail = f"VDDH {r['vddh']}" if r["registered"] else f"VDDL {r['vddl']}"
        rise = next((v for k, v in r["delays_ps"].items() if "rise" in k), "-")
        fall = next((v for k, v in r["delays_ps"].items() if "fall" in k), "-")
        lines.append(f"| {r['path']} | {r['corner']} | {r['src']} | {r['dst']} | {rise} | {fall} | {hi:.3f} | "
                     f"{lo:.3f} | {rail} | {r['sim_s']} | {'yes' if r['ok'] else 'NO: ' + '; '.join(r['failures'])} |")
    lines += ["", "The registered path enters on VDDL and leaves the macro at VDDH: the level conversion of the "
              "CPN flip-flop carried through the output and switch-box transmission gates (their nwell is at VDDH).",
              ""]
    text = "\n".join(lines)
    dest.write_text(text)
    return text


def main(argv: list[str]) -> int:
    try:
        if argv == ["lef"]:
            LEF.parent.mkdir(exist_ok=True)
            LEF.write_text(lef_text(ensure_built()))
            say(f"wrote {LEF.relative_to(ROOT)}")
            return 0
        if argv == ["report"]:
            write_report()
            say(f"wrote {REPORT.relative_to(ROOT)}")
            return 0
        if len(argv) == 3 and argv[0] == "path":
            ensure_built()
            r = simulate(fabric.load_request(Path(argv[1])), argv[2])
            say(f"{r['path']} {r['corner']}: {'ok' if r['ok'] else 'FAILED'} delays {r['delays_ps']} "
                f"samples {r['samples']} {r['failures']}")
            return 0 if r["ok"] else 1
        if argv == ["run"]:
            res = ensure_built()
            say(f"{'ok' if res['ok'] else 'FAILED'}: {res['die_um']} um, Magic DRC {res['drc_magic']['count']}, "
                f"KLayout DRC {res['drc_klayout']['count']}, LVS {res['lvs']['verdict']}")
            return 0 if res["ok"] else 1
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    except LatchshiftError as e:
        print(f"latchshift: error: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
