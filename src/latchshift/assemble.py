"""Test contexts for a cell: between two tap cells, and an abutment array on two rows."""
from __future__ import annotations

import math
import os

import gdstk

from . import cells, layout
from .config import template

NEIGHBOURS = ("lsc_invl_1", "lsc_tiehi", "lsc_inv_1")


def _library(names):
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cvs = {}
    for n in dict.fromkeys(names):
        cv = layout.canvas(cells.get(n))
        lib.add(cv.to_gds())
        cvs[n] = cv
    return lib, cvs


def _place_row(top, cvs, row, y, flipped, mirror_at=()):
    x = 0.0
    H = template()["row"]["height"]
    for i, n in enumerate(row):
        w = cvs[n].width
        mirror = i in mirror_at
        if flipped:   # reflected about the shared rail: y -> y0 + H - y
            # mirrored in y (FS); mirrored in x too (S) is a rotation by pi
            ref = gdstk.Reference(n, (x + w, y + H), rotation=math.pi) if mirror \
                else gdstk.Reference(n, (x, y + H), x_reflection=True)
        else:
            ref = gdstk.Reference(n, (x + w, y), rotation=math.pi, x_reflection=True) if mirror \
                else gdstk.Reference(n, (x, y))
        top.add(ref)
        x += w
    return x


def context_rows(cell: str, context: str, width=None) -> list[list[tuple[str, bool]]]:
    """The rows of a test context as (cell, mirrored) lists. "taps": the cell between two taps. "array":
    row 0 upright; row 1 above it, flipped, sharing VDDH; row 2 below it, flipped, sharing VSS, shifted by
    fillers so that its cells sit diagonally to row 0's (corner-to-corner cases); the cell abutted to
    itself, to its mirror image and to the neighbours. As a placer must, a tap is inserted before a cell
    that would make the stretch since the last tap so long that its middle lies farther than [tap]
    latchup_max_um (less one site pair) from a tap (LU.2 / LU.3): for wide cells (a flip-flop) three
    abutted copies between the row-end taps would leave diffusion > 15 um from either. Rows of narrow
    cells are unchanged by this. width(name) gives a cell's width (default: its layout's)."""
    tap = "lsc_tap"
    if width is None:
        width = lambda n: layout.canvas(cells.get(n)).width   # noqa: E731
    if context == "taps":
        rows, mirrors = [[tap, cell, tap]], [()]
    elif context == "array":
        a, b, c = NEIGHBOURS
        rows = [[tap, a, cell, cell, cell, b, tap], [tap, cell, c, a, cell, cell, tap],
                ["lsc_fill_1", cell, tap, c, cell, "lsc_fill_2", a, cell, tap]]
        mirrors = [(4,), (5,), (7,)]
    else:
        raise ValueError(context)
    t = template()
    lu = t["tap"]["latchup_max_um"]
    margin = 2 * t["row"]["site_width"]
    widths = {}
    out = []
    for row, mir in zip(rows, mirrors):
        placed, since, closed = [], 0.0, False   # closed: the stretch began at a tap
        for i, n in enumerate(row):
            if n not in widths:
                widths[n] = width(n)
            w = widths[n]
            if n == tap:
                placed.append((n, i in mir))
                since, closed = 0.0, True
                continue
            limit = 2 * lu - margin if closed else lu - margin
            if since + w > limit:
                placed.append((tap, False))
                since, closed = 0.0, True
            placed.append((n, i in mir))
            since += w
        out.append(placed)
    return out


def write(cell: str, context: str, path) -> str:
    """Write the context layout; return the top cell name."""
    rows = context_rows(cell, context)
    lib, cvs = _library([n for r in rows for n, _ in r])
    top = gdstk.Cell(f"{cell}__{context}")
    H = template()["row"]["height"]
    for k, row in enumerate(rows):
        # row 0 upright at y = 0; rows 1 and 2 flipped, above (sharing VDDH) and below (sharing VSS)
        _place_row(top, cvs, [n for n, _ in row], (0.0, H, -H)[k], flipped=(k > 0),
                   mirror_at=tuple(i for i, (_, m) in enumerate(row) if m))
    lib.add(top)
    tmp = f"{path}.tmp{os.getpid()}"
    lib.write_gds(tmp)
    os.replace(tmp, path)
    return top.name
