"""No cell of ours may equal a kit cell: KLayout XOR of diff, poly, li1 and met1 against every cell of the
kit's standard-cell libraries on this machine, with the two cells aligned at their origins and at their
right boundaries (each alignment that abuts origin and boundary).

Run: python -m latchshift.originality   (writes reports/originality.md)
"""
from __future__ import annotations

import os
import sys
from pathlib import Path

import klayout.db as kdb

from . import cells, layout
from .config import ROOT, LatchshiftError, pdk_root

LAYERS = {"diff": (65, 20), "poly": (66, 20), "li1": (67, 20), "met1": (68, 20)}
BOUNDARY = (235, 4)


def kit_libraries() -> dict[str, Path | None]:
    """Kit GDS libraries to compare against; None where this machine lacks the library's GDS."""
    out = {}
    for lib in ("sky130_fd_sc_hd", "sky130_fd_sc_hdll"):
        p = pdk_root() / "libs.ref" / lib / "gds" / f"{lib}.gds"
        out[lib] = p if p.is_file() else None
    hs = Path(os.environ.get("FLOW_HOME", "/nonexistent")) / "platforms" / "sky130hs" / "gds" / "sky130_fd_sc_hs.gds"
    out["sky130_fd_sc_hs"] = hs if hs.is_file() else None
    return out


def regions_of_cell(layout_obj: kdb.Layout, cell: kdb.Cell) -> tuple[dict, float]:
    """Flattened drawing regions (database units of 1 nm) and the boundary width in um."""
    regs = {}
    for k, (l, d) in LAYERS.items():
        li = layout_obj.find_layer(l, d)
        regs[k] = (kdb.Region(cell.begin_shapes_rec(li)) if li is not None else kdb.Region()).merged()
    bi = layout_obj.find_layer(*BOUNDARY)
    box = kdb.Region(cell.begin_shapes_rec(bi)).bbox() if bi is not None else cell.bbox()
    if box.empty():
        box = cell.bbox()
    return regs, box.right * layout_obj.dbu


def _scaled(regs: dict, dbu: float) -> dict:
    f = round(dbu * 1000, 9)
    if abs(f - 1) < 1e-12:
        return regs
    return {k: r.transformed(kdb.ICplxTrans(f)) for k, r in regs.items()}


def difference(ours: dict, ours_w: float, kit: dict, kit_w: float) -> float:
    """Smallest XOR area over union area across the alignments: 0 means the layouts are equal."""
    best = 1.0
    for dx in {0, round((ours_w - kit_w) * 1000)}:
        t = kdb.Trans(dx, 0)
        xor = union = 0
        for k in LAYERS:
            a, b = ours[k], kit[k].transformed(t)
            xor += (a ^ b).area()
            union += (a + b).merged().area()
        if union == 0:
            continue
        best = min(best, xor / union)
    return best


def load_kit(path: Path) -> list[tuple[str, dict, float]]:
    ly = kdb.Layout()
    ly.read(str(path))
    out = []
    for c in ly.each_cell():
        if c.is_top() or c.child_cells() == 0:
            regs, w = regions_of_cell(ly, c)
            if sum(r.area() for r in regs.values()):
                out.append((c.name, _scaled(regs, ly.dbu), w))
    return out


def ours_regions(name: str) -> tuple[dict, float]:
    cv = layout.canvas(cells.get(name))
    regs = {k: kdb.Region() for k in LAYERS}
    for layer, x0, y0, x1, y1 in cv.shapes:
        if layer in regs:
            regs[layer].insert(kdb.Box(round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000)))
    return {k: r.merged() for k, r in regs.items()}, cv.width


def compare(ours_cells: list[tuple[str, dict, float]], kit_cells: list[tuple[str, dict, float]]
            ) -> dict[str, tuple[float, str]]:
    """For each of our cells (name, regions, width), the nearest kit cell and its XOR fraction."""
    out = {}
    for n, ours, w in ours_cells:
        best = (1.0, "-")
        for kname, kregs, kw in kit_cells:
            d = difference(ours, w, kregs, kw)
            if d < best[0]:
                best = (d, kname)
        out[n] = best
    return out


def main() -> int:
    libs = kit_libraries()
    names = cells.names()
    ours = [(n, *ours_regions(n)) for n in names]
    lines = ["# Originality: XOR against the kit's cells", "",
             "Layers diff, poly, li1, met1; each pair aligned at the origins and at the right boundaries; "
             "the figure is XOR area / union area (0 = equal). Regenerate: "
             "`.venv/bin/python -m latchshift.originality`.", ""]
    nearest: dict[str, tuple[float, str]] = {n: (1.0, "-") for n in names}
    for lib, path in libs.items():
        if path is None:
            lines.append(f"- {lib}: no GDS on this machine (not compared)")
            continue
        kit = load_kit(path)
        print(f"[originality] {lib}: {len(kit)} cells", flush=True)
        lines.append(f"- {lib}: {len(kit)} cells compared ({path.name})")
        for n, (d, k) in compare(ours, kit).items():
            if d < nearest[n][0]:
                nearest[n] = (d, f"{lib}: {k}")
    lines += ["", "| our cell | nearest kit cell | XOR / union |", "|---|---|---|"]
    for n in names:
        d, k = nearest[n]
        lines.append(f"| {n} | {k} | {d:.3f} |")
    (ROOT / "reports").mkdir(exist_ok=True)
    (ROOT / "reports" / "originality.md").write_text("\n".join(lines) + "\n")
    equal = [n for n, (d, _) in nearest.items() if d == 0]
    if equal:
        raise LatchshiftError(f"originality: equal to a kit cell: {equal}")
    print("wrote reports/originality.md")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except LatchshiftError as e:
        print(f"latchshift: error: {e}", file=sys.stderr)
        sys.exit(2)
