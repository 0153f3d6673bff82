"""The lclayout route for single-supply cells.

Two halves:

1. `run` (slow, nondeterministic, needs lclayout): writes the cell's CDL in lclayout's form (nmos/pmos,
   VDDH renamed to a supply name lclayout accepts, bodies dropped), runs lclayout with the tech file
   generated from the template (latchshift.lclayout_tech) under a timeout, and stores what it drew as
   a committed SOURCE: cells/<cell>/<cell>.lclayout.json, lclayout's rectangles in our layer names
   and nanometres, its transistor placement and the digest of the tech file it was made with.

2. `canvas` (fast, deterministic, no lclayout): the post-processing step. From the committed JSON and
   the template it builds a layout.Canvas: the lclayout shapes, moved to the middle of a width padded
   to whole sites, in the frame the gdstk route draws (layout.Builder.frame: prBoundary,
   areaid.standardc, nwell, nsdm/psdm split, VPB/VNB pin labels, li1 + met1 rails with one mcon per
   site, the VDDL met2 track) plus the template's npc band; li1 lengthened where a licon lacks the
   one-direction li1 enclosure; rectangular li1 pins with the kit's pin / label purposes; lclayout's
   stray net-name texts dropped. Every addition is checked against the other nets (`check_canvas`):
   nothing it adds may touch or come closer than the rule to a shape of another net, and every
   implant / npc enclosure the template promises is measured, not assumed.

`python -m latchshift.lclayout_route run CELL ... [--tries N] [--timeout S]` runs lclayout (cells in
parallel), checks each try (Magic DRC between taps, KLayout deck, netgen LVS) and commits the smallest
clean one to cells/<cell>/<cell>.lclayout.json; `gds CELL OUT` and `check CELL` work from the JSON.
"""
from __future__ import annotations

import hashlib
import json
import math
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import gdstk
import klayout.db as kdb

from . import assemble, cdl, cells, layout, lclayout_tech
from .config import BUILD, LatchshiftError, cell_build, template
from .tools import workdir

JSON_VERSION = 1
REACH = ("inv", "buf", "tiehi", "tielo")      # kinds lclayout can draw (single supply, with devices)


# ----- input ---------------------------------------------------------------------------------------
def json_path(cell: str) -> Path:
    return cells.get(cell).folder / f"{cell}.lclayout.json"


def supplies() -> dict:
    """Our rail nets -> the names lclayout accepts (it knows one supply and one ground name set)."""
    return {"VDDH": lclayout_tech.SUPPLY_IN, "VSS": lclayout_tech.GROUND_IN}


def lclayout_input(cell: str) -> tuple[str, dict]:
    """The cell's CDL as lclayout reads it, and the net renaming to undo afterwards."""
    c = cells.get(cell)
    if c.kind not in REACH or c.supply != "VDDH":
        raise LatchshiftError(f"{cell}: not within lclayout's reach (kind {c.kind}, supply {c.supply}): "
                              "it takes one supply and one ground net and needs transistors")
    sub = c.netlist()
    ren = supplies()
    body = {"VPB": "VDDH", "VNB": "VSS"}
    devs = []
    for d in sub.devices:
        nets = [ren.get(n, n) for n in (d.d, d.g, d.s)]
        b = body.get(d.b, d.b)
        if b not in ren:
            raise LatchshiftError(f"{cell}: body of {d.name} is {d.b}, not a rail: lclayout drops bodies")
        devs.append(replace(d, d=nets[0], g=nets[1], s=nets[2], b=ren[b]))
        if "VDDL" in (d.d, d.g, d.s):
            raise LatchshiftError(f"{cell}: {d.name} uses VDDL: lclayout allows one supply net")
    used = {n for d in devs for n in (d.d, d.g, d.s)}
    ports = [ren.get(p, p) for p in sub.ports if ren.get(p, p) in used or p in ren]
    text = cdl.lclayout_netlist(cdl.Subckt(sub.name, ports, devs))
    return text, {v: k for k, v in ren.items()}


def tech_digest() -> str:
    return hashlib.sha256(lclayout_tech.tech_text().encode()).hexdigest()[:16]


# ----- running lclayout ----------------------------------------------------------------------------
def lclayout_exe() -> str:
    exe = Path(sys.executable).parent / "lclayout"
    if not exe.is_file():
        found = shutil.which("lclayout")
        if not found:
            raise LatchshiftError("lclayout not found next to the Python interpreter nor on PATH")
        return found
    return str(exe)


def run_once(cell: str, d: Path, timeout: int = 600) -> dict:
    """One lclayout run in folder d; returns {ok, seconds, gds, placement, log, why}."""
    d.mkdir(parents=True, exist_ok=True)
    tech = lclayout_tech.write(d / "tech.py")
    text, _ = lclayout_input(cell)
    net = d / f"{cell}.sp"
    net.write_text(text)
    place = d / "placement.json"
    log = d / "lclayout.log"
    cmd = [lclayout_exe(), "--cell", cell, "--netlist", str(net), "--tech", str(tech), "--output-dir", str(d),
           "--placement-file", str(place), "--place-max-candidates", "4"]
    t0 = time.monotonic()
    try:
        with open(log, "w") as f:
            p = subprocess.run(cmd, cwd=d, stdout=f, stderr=subprocess.STDOUT, timeout=timeout)
        rc = p.returncode
    except subprocess.TimeoutExpired:
        rc = "timeout"
    secs = round(time.monotonic() - t0, 1)
    gds = d / f"{cell}.gds"
    ok = rc == 0 and gds.is_file()
    why = "" if ok else f"lclayout exit {rc} (log {log})"
    return {"ok": ok, "seconds": secs, "gds": gds, "placement": place, "log": log, "why": why}


def raw_from_gds(cell: str, gds: Path, placement: Path, seconds: float) -> dict:
    """lclayout's output as the committed JSON: rectangles per layer (nm), labels, placement."""
    back = lclayout_input(cell)[1]
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    if top is None:
        raise LatchshiftError(f"{cell}: {gds} has no cell {cell}")
    if round(ly.dbu * 1e3, 9) != 1:
        raise LatchshiftError(f"{cell}: {gds} database unit {ly.dbu} um, expected 0.001")
    names = {v: k for k, v in lclayout_tech.OUT_LAYERS.items()}
    shapes, labels = {}, []
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        name = names.get((info.layer, info.datatype))
        if name is None:
            raise LatchshiftError(f"{cell}: lclayout wrote an unexpected layer {info.layer}/{info.datatype}")
        for s in top.shapes(li).each():
            if s.is_text():
                # pin labels only; net-name texts lclayout leaves on drawing layers are dropped
                if name == "li1.label":
                    labels.append([s.text_string, s.text_pos.x, s.text_pos.y])
        if name.endswith(".label") or name.endswith(".pin"):
            continue       # pins are redrawn as rectangles from the labels
        reg = kdb.Region(top.shapes(li))
        reg.merge()
        boxes = []
        for poly in reg.decompose_trapezoids_to_region().each():
            b = poly.bbox()
            if kdb.Polygon(b) != poly:
                raise LatchshiftError(f"{cell}: lclayout drew a non-rectilinear {name} shape {poly}")
            boxes.append([b.left, b.bottom, b.right, b.top])
        if boxes:
            shapes[name] = sorted(boxes)
    bbox = top.bbox()
    place = json.loads(placement.read_text()) if placement.is_file() else None
    width = (max(x for x, _ in place["transistor_locations"].values()) + 2) * lclayout_tech.nm(
        lclayout_tech.unit_cell_width()) if place else bbox.right
    return {
        "version": JSON_VERSION,
        "cell": cell,
        "about": "lclayout 0.0.18 result for this cell (rectangles in nm, our layer names); "
                 "written by `python -m latchshift.lclayout_route run`, read by its canvas()",
        "tech_digest": tech_digest(),
        "lclayout_seconds": seconds,
        "width_nm": width,
        "placement": {k: place[k] for k in ("transistor_locations", "transistor_nets")} if place else None,
        "labels": sorted([back.get(t, t), x, y] for t, x, y in labels),
        "shapes": dict(sorted(shapes.items())),
    }


# ----- post-processing -----------------------------------------------------------------------------
def load(cell: str, path: Path | None = None) -> dict:
    path = Path(path) if path else json_path(cell)
    if not path.is_file():
        raise LatchshiftError(f"{cell}: no lclayout result {path} (run `python -m latchshift.lclayout_route run {cell}`)")
    raw = json.loads(path.read_text())
    if raw.get("version") != JSON_VERSION or raw.get("cell") != cell:
        raise LatchshiftError(f"{path}: not a version-{JSON_VERSION} lclayout result for {cell}")
    if raw["tech_digest"] != tech_digest():
        raise LatchshiftError(f"{path}: made with another lclayout tech file (template changed?): "
                              f"rerun `python -m latchshift.lclayout_route run {cell}`")
    return raw


def _um(v: int) -> float:
    return layout.snap(v / 1000.0)


def canvas(cell: str, raw: dict | None = None) -> layout.Canvas:
    """The post-processed cell: deterministic from the committed JSON and the template."""
    c = cells.get(cell)
    raw = raw if raw is not None else load(cell)
    t = template()
    site = t["row"]["site_width"]
    w = raw["width_nm"] / 1000.0
    sites = math.ceil(round(w / site, 6))
    b = layout.Builder(c)
    b.cv.width = layout.snap(sites * site)
    shift = layout.snap((b.cv.width - w) / 2)
    b.frame()          # boundary, areaid, nwell, implants, VPB/VNB, li1 + met1 rails + mcons, VDDL track
    b.npc_band()
    cv = b.cv
    frame_count = len(cv.shapes)
    for name, boxes in raw["shapes"].items():
        for x0, y0, x1, y1 in boxes:
            cv.rect(name, _um(x0) + shift, _um(y0), _um(x1) + shift, _um(y1))
    r = lclayout_tech.rules()
    fill_notches(cv, "poly", r["poly_space"])
    fill_notches(cv, "li1", r["li_space"])
    extend_li_at_licons(cv, frame_count)
    add_pins(cv, raw, shift)
    check_canvas(cv, c)
    return cv


def _region_from_boxes(boxes) -> kdb.Region:
    """Rectangles in nm (as in the committed JSON) as one merged region."""
    r = kdb.Region()
    for x0, y0, x1, y1 in boxes:
        r.insert(kdb.Box(x0, y0, x1, y1))
    r.merge()
    return r


def _region(cv: layout.Canvas, layer: str, shapes=None) -> kdb.Region:
    r = kdb.Region()
    for l, x0, y0, x1, y1 in (shapes if shapes is not None else cv.shapes):
        if l == layer:
            r.insert(kdb.Box(round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000)))
    r.merge()
    return r


def fill_notches(cv: layout.Canvas, layer: str, space: float):
    """Fill the gaps narrower than `space` inside each polygon (lclayout leaves them where a contact
    pad sits next to a wire of the same net); polygons are closed one at a time, so no two are joined
    (check_canvas then measures the spacing to the others)."""
    h = round(space * 1000) // 2 + 1
    reg = _region(cv, layer)
    for poly in list(reg.each()):
        one = kdb.Region(poly)
        added = one.sized(h).sized(-h) - one
        for q in added.decompose_trapezoids_to_region().each():
            b = q.bbox()
            if kdb.Polygon(b) != q:
                raise LatchshiftError(f"{cv.name}: {layer} notch fill is not rectilinear at {b}")
            cv.rect(layer, b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000)


def extend_li_at_licons(cv: layout.Canvas, first: int):
    """li.5: li1 must pass each licon by li_licon_enc_1dir in one direction; lengthen li1 vertically
    where it does not (the extension is checked against other nets by check_canvas)."""
    r = template()["rules"]
    enc = round(r["li_licon_enc_1dir"] * 1000)
    li = _region(cv, "li1")
    for _, x0, y0, x1, y1 in [s for s in cv.shapes[first:] if s[0] == "licon1"]:
        box = kdb.Box(round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000))
        if not (kdb.Region(box) - li).is_empty():
            raise LatchshiftError(f"{cv.name}: licon {box} not covered by li1")
        ok = any((kdb.Region(box.enlarged(dx, dy)) - li).is_empty() for dx, dy in ((enc, 0), (0, enc)))
        if not ok:
            cv.rect("li1", x0, y0 - enc / 1000, x1, y1 + enc / 1000)
            li = _region(cv, "li1")


def add_pins(cv: layout.Canvas, raw: dict, shift: float):
    """Rectangular li1 pins for the signal nets: every rectangle of the li1 shape under the label."""
    c = cells.get(cv.name)
    signals = set(c.inputs + c.outputs)
    li = _region(cv, "li1")
    seen = set()
    for net, x, y in raw["labels"]:
        if net not in signals:
            continue     # the rails: the frame draws their met1 pins
        if net in seen:
            raise LatchshiftError(f"{cv.name}: lclayout labelled {net} twice")
        seen.add(net)
        px, py = x + round(shift * 1000), y
        dot = kdb.Region(kdb.Box(px - 1, py - 1, px + 1, py + 1))
        hit = [poly for poly in li.each() if kdb.Region(poly).interacting(dot).count()]
        if len(hit) != 1:
            raise LatchshiftError(f"{cv.name}: label {net} at ({x}, {y}) is not on exactly one li1 shape")
        rects = [q.bbox() for q in kdb.Region(hit[0]).decompose_trapezoids_to_region().each()]
        big = max(rects, key=lambda bx: (bx.area(), -bx.left, -bx.bottom))
        for bx in sorted(rects, key=lambda bx: (bx.left, bx.bottom)):
            cv.pin(net, "li1", bx.left / 1000, bx.bottom / 1000, bx.right / 1000, bx.top / 1000,
                   label=(bx == big))
            if bx != big:
                cv.rect("li1.pin", bx.left / 1000, bx.bottom / 1000, bx.right / 1000, bx.top / 1000)
    missing = signals - seen
    if missing:
        raise LatchshiftError(f"{cv.name}: lclayout gave no pin for {sorted(missing)}")


def check_canvas(cv: layout.Canvas, c: cells.Cell):
    """The post-processing additions against everything else, measured.

    - conductors: per layer, shapes that do not touch keep the layer's spacing (li1, met1, licon,
      mcon, poly), and each connected li1 island carries at most one net (no label of two nets,
      no signal pin on a rail island);
    - implants: every diffusion below the split is enclosed by nsdm, above it by psdm, by
      implant_diff_enc; npc encloses every poly licon by npc_licon_enc and holds no diffusion licon;
    - the nwell encloses the PMOS diffusion by nwell_pdiff_enc and keeps nwell_ndiff_space to NMOS.
    """
    t, r = template(), lclayout_tech.rules()
    H = t["row"]["height"]
    n = lambda v: round(v * 1000)
    errs = []
    # nothing but the nwell (template extension) leaves the cell's x range
    for l, x0, y0, x1, y1 in cv.shapes:
        if l != "nwell" and (x0 < 0 or x1 > cv.width):
            errs.append(f"{l} ({x0}, {y0}, {x1}, {y1}) outside the cell (width {cv.width})")
    for layer, key in (("li1", "li_space"), ("met1", "m1_space"), ("licon1", "licon_space"),
                       ("mcon", "mcon_space"), ("poly", "poly_space")):
        reg = _region(cv, layer)
        bad = reg.space_check(n(r[key]))
        if bad.count():
            errs.append(f"{layer} spacing below {key} at " + ", ".join(
                str(e.bbox()) for e in list(bad.each())[:3]))
    # nets per li1 island: rails, signal pins
    li = _region(cv, "li1")
    owners: dict[int, set] = {}
    for i, poly in enumerate(li.each()):
        pr = kdb.Region(poly)
        nets = set()
        for net, y in (("VSS", 0.0), ("VDDH", H)):
            if pr.interacting(kdb.Region(kdb.Box(0, n(y) - 1, n(cv.width), n(y) + 1))).count():
                nets.add(net)
        for net, shapes in cv.pins.items():
            for l, x0, y0, x1, y1 in shapes:
                if l == "li1" and pr.interacting(kdb.Region(kdb.Box(n(x0), n(y0), n(x1), n(y1)))).count():
                    nets.add(net)
        owners[i] = nets
        if len(nets) > 1:
            errs.append(f"li1 island {poly.bbox()} joins {sorted(nets)}")
    diff = _region(cv, "diff")
    split = n(t["wells"]["implant_split"])
    enc = n(r["implant_diff_enc"])
    for poly in diff.each():
        imp = "nsdm" if poly.bbox().top <= split else "psdm"
        grown = kdb.Region(poly).sized(enc) & kdb.Region(kdb.Box(-10**6, -10**6, n(cv.width) + 10**6, 10**7))
        # within the cell: x clipped at the cell edges (the neighbours' implants continue it)
        grown &= kdb.Region(kdb.Box(0, -10**6, n(cv.width), 10**7))
        if not (grown - _region(cv, imp)).is_empty():
            errs.append(f"diff {poly.bbox()} not enclosed by {imp} by {r['implant_diff_enc']}")
    npc = _region(cv, "npc")
    poly_r = _region(cv, "poly")
    for l, x0, y0, x1, y1 in cv.shapes:
        if l != "licon1":
            continue
        box = kdb.Region(kdb.Box(n(x0), n(y0), n(x1), n(y1)))
        if not box.interacting(diff).is_empty():
            if not box.interacting(npc).is_empty():
                errs.append(f"diffusion licon {box.bbox()} inside npc")
        elif not box.interacting(poly_r).is_empty():
            if not (box.sized(n(r["npc_licon_enc"])) - npc).is_empty():
                errs.append(f"poly licon {box.bbox()} not enclosed by npc by {r['npc_licon_enc']}")
        else:
            errs.append(f"licon {box.bbox()} on neither diffusion nor poly")
    nwell = _region(cv, "nwell")
    nwb = n(t["wells"]["nwell_bot"])
    for poly in diff.each():
        if poly.bbox().bottom >= nwb:
            if not (kdb.Region(poly).sized(n(r["nwell_pdiff_enc"])) - nwell).is_empty():
                errs.append(f"pdiff {poly.bbox()} not enclosed by nwell")
        elif not (kdb.Region(poly).sized(n(r["nwell_ndiff_space"])) & nwell).is_empty():
            errs.append(f"ndiff {poly.bbox()} too close to nwell")
    if errs:
        raise LatchshiftError(f"{cv.name}: lclayout post-processing: " + "; ".join(errs))


def write_gds(cell: str, path: Path, raw: dict | None = None) -> layout.Canvas:
    cv = canvas(cell, raw)
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(cv.to_gds())
    tmp = f"{path}.tmp{os.getpid()}"
    lib.write_gds(tmp)
    os.replace(tmp, path)
    return cv


# ----- checks on a context ------------------------------------------------------------------------
def context_gds(cell: str, context: str, path: Path, raw: dict | None = None) -> str:
    """assemble.write's layouts with the cell under test taken from the lclayout route."""
    tap = assemble.ROW_KINDS[assemble.row_kind(cell)]["tap"]
    if context == "taps":
        rows, mirrors = [[tap, cell, tap]], [()]
    elif context == "array":
        a, b_, c_ = assemble.neighbours(cell)
        rows = [[tap, a, cell, cell, cell, b_, tap], [tap, cell, c_, a, cell, cell, tap]]
        mirrors = [(4,), (5,)]
    else:
        raise ValueError(context)
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cvs = {}
    for name in dict.fromkeys(x for row in rows for x in row):
        cv = canvas(name, raw) if name == cell else layout.canvas(cells.get(name))
        lib.add(cv.to_gds())
        cvs[name] = cv
    top = gdstk.Cell(f"{cell}__lclayout_{context}")
    H = template()["row"]["height"]
    for k, row in enumerate(rows):
        assemble._place_row(top, cvs, row, 0.0 if k == 0 else H, flipped=(k == 1), mirror_at=mirrors[k])
    lib.add(top)
    tmp = f"{path}.tmp{os.getpid()}"
    lib.write_gds(tmp)
    os.replace(tmp, path)
    return top.name


CHECK_NAMES = ("drc_magic_taps", "drc_klayout_taps", "drc_magic_array", "drc_klayout_array", "lvs")


def check_one(cell: str, name: str, raw: dict | None = None, base: Path | None = None) -> dict:
    """One check of the post-processed cell: Magic DRC (full) or the KLayout deck in a context
    (between taps, abutment array), or netgen LVS against the cell's CDL. Returns {ok, ...}."""
    from . import verify
    base = base or cell_build(cell) / "lclayout"
    base.mkdir(parents=True, exist_ok=True)
    d = workdir(base, name)
    if name.startswith("drc_"):
        _, deck, ctx = name.split("_")
        fn = verify.drc_magic_file if deck == "magic" else verify.drc_klayout_file
        gds = d / f"{cell}__lclayout_{ctx}.gds"
        top = context_gds(cell, ctx, gds, raw)
        count, rules_ = fn(gds, top, d, f"{cell}: lclayout {name}")
        return {"ok": count == 0, "count": count, "rules": rules_, "dir": str(d)}
    if name == "lvs":
        gds = d / f"{cell}.gds"
        cv = write_gds(cell, gds, raw)
        c = cells.get(cell)
        lvs_net, _ = verify.extract(gds, cell, d, f"{cell}: lclayout lvs")
        ok, verdict = verify.lvs_against(lvs_net, c.cdl_path, cell, d, f"{cell}: lclayout lvs", c.netlist())
        return {"ok": ok, "verdict": verdict, "dir": str(d), "width": cv.width}
    raise LatchshiftError(f"unknown lclayout check '{name}' (known: {', '.join(CHECK_NAMES)})")


def check(cell: str, raw: dict | None = None, base: Path | None = None) -> dict:
    out = {name: check_one(cell, name, raw, base) for name in CHECK_NAMES}
    out["width"] = out["lvs"]["width"]
    out["clean"] = all(out[name]["ok"] for name in CHECK_NAMES)
    return out


def gdstk_width(cell: str) -> float:
    return layout.canvas(cells.get(cell)).width


# ----- the slow route: run, check, commit the best ------------------------------------------------
def _try(cell: str, k: int, timeout: int) -> dict:
    d = BUILD / "lclayout" / cell / f"try{k}"
    if d.exists():
        shutil.rmtree(d)
    res = run_once(cell, d, timeout)
    res["try"] = k
    res["cell"] = cell
    if not res["ok"]:
        return res
    try:
        raw = raw_from_gds(cell, res["gds"], res["placement"], res["seconds"])
        (d / f"{cell}.lclayout.json").write_text(dumps(raw))
        res["raw"] = raw
        res["check"] = check(cell, raw, d / "checks")
    except LatchshiftError as e:
        res["ok"] = False
        res["why"] = str(e)
    return res


def dumps(raw: dict) -> str:
    """Compact, stable text: one rectangle list per layer line."""
    head = {k: v for k, v in raw.items() if k != "shapes"}
    lines = ["{"]
    for k, v in head.items():
        lines.append(f"  {json.dumps(k)}: {json.dumps(v, sort_keys=True)},")
    lines.append('  "shapes": {')
    items = list(raw["shapes"].items())
    for i, (layer, boxes) in enumerate(items):
        sep = "," if i < len(items) - 1 else ""
        lines.append(f"    {json.dumps(layer)}: {json.dumps(boxes)}{sep}")
    lines += ["  }", "}"]
    return "\n".join(lines) + "\n"


def run(names: list[str], tries: int = 3, timeout: int = 600, jobs: int = 8, commit: bool = True) -> dict:
    jobsl = [(c, k) for c in names for k in range(tries)]
    for c in names:
        lclayout_input(c)        # refuse out-of-reach cells before any run
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        results = list(ex.map(lambda ck: _try(ck[0], ck[1], timeout), jobsl))
    summary = {}
    for c in names:
        mine = [r for r in results if r["cell"] == c]
        clean = [r for r in mine if r["ok"] and r["check"]["clean"]]
        best = min(clean, key=lambda r: (r["check"]["width"], r["try"])) if clean else None
        if best is None:
            tried = [r for r in mine if r["ok"]]
            best_any = min(tried, key=lambda r: r["check"]["width"]) if tried else None
        else:
            best_any = best
        summary[c] = {
            "tries": [{"try": r["try"], "ok": r["ok"], "seconds": r["seconds"], "why": r["why"],
                       "check": {k: v for k, v in r.get("check", {}).items()}} for r in mine],
            "clean": best is not None,
            "gdstk_width": gdstk_width(c),
            "best": None if best_any is None else best_any["try"],
        }
        if best is not None and commit:
            json_path(c).write_text(dumps(best["raw"]))
    out = BUILD / "lclayout" / "summary.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(summary, indent=1, default=str))
    return summary


def main(argv: list[str]) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="python -m latchshift.lclayout_route")
    sub = ap.add_subparsers(dest="cmd", required=True)
    p = sub.add_parser("run")
    p.add_argument("cells", nargs="+")
    p.add_argument("--tries", type=int, default=3)
    p.add_argument("--timeout", type=int, default=600)
    p.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    p.add_argument("--no-commit", action="store_true")
    p = sub.add_parser("gds")
    p.add_argument("cell")
    p.add_argument("out")
    p = sub.add_parser("check")
    p.add_argument("cell")
    a = ap.parse_args(argv)
    try:
        if a.cmd == "run":
            s = run(a.cells, a.tries, a.timeout, a.jobs, not a.no_commit)
            for c, v in s.items():
                print(f"{c}: {'clean' if v['clean'] else 'NOT clean'}; tries: " + "; ".join(
                    f"#{t['try']} {t['seconds']} s " + (
                        ("clean" if t["check"].get("clean") else "drc/lvs: " + ", ".join(
                            f"{k}={v2['count']}" for k, v2 in t["check"].items() if k.startswith("drc_"))
                         + f", lvs={t['check'].get('lvs', {}).get('ok')}") if t["ok"] else t["why"])
                    for t in v["tries"]))
            return 0 if all(v["clean"] for v in s.values()) else 1
        if a.cmd == "gds":
            write_gds(a.cell, Path(a.out))
            return 0
        if a.cmd == "check":
            res = check(a.cell)
            print(json.dumps(res, indent=1, default=str))
            return 0 if res["clean"] else 1
    except LatchshiftError as e:
        print(f"latchshift: error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
