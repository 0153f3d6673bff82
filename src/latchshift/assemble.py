"""Test contexts for a cell: between two tap cells, and an abutment array of five rows: three of the cell's
own row kind and, on either side, a row of the other kind sharing a rail with it."""
from __future__ import annotations

import math
import os

import gdstk

from . import cells, layout
from .config import template

# A row is a VDDL row (every cell carries the VDDL met2 track: cells that draw from VDDL, lsc_filll_*, lsc_tapl)
# or a VDDH row (no cell carries it). Per kind: three neighbours, the tap and the two fillers of the array.
ROW_KINDS = {
    "VDDL": {"neighbours": ("lsc_invl_1", "lsc_bufl_1", "lsc_nor2l_1"), "tap": "lsc_tapl",
             "fill": ("lsc_filll_1", "lsc_filll_2")},
    "VDDH": {"neighbours": ("lsc_inv_1", "lsc_tiehi", "lsc_nand2_1"), "tap": "lsc_tap",
             "fill": ("lsc_fill_1", "lsc_fill_2")},
}


def row_kind(cell: str) -> str:
    """The kind of row a cell belongs in: VDDL if it carries the VDDL track, else VDDH."""
    return "VDDL" if cells.get(cell).vddl_track else "VDDH"


def neighbours(cell: str) -> tuple[str, str, str]:
    return ROW_KINDS[row_kind(cell)]["neighbours"]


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
    """The rows of a test context as (cell, mirrored) lists. "taps": the cell between two taps of its row
    kind. "array", rows of the cell's own kind: row 0 upright; row 1 above it, flipped, sharing VDDH; row 2
    below it, flipped, sharing VSS, shifted by fillers so that its cells sit diagonally to row 0's
    (corner-to-corner cases); the cell abutted to itself, to its mirror image, to the neighbours, taps and
    fillers of its kind. Then two rows of the other kind (its neighbours, taps and fillers): row 3 upright
    above row 1 (sharing its VSS) and row 4 upright below row 2 (sharing its VDDH: a VDDL row's track beside
    a VDDH row's rail). As a placer must, a tap is inserted before a cell that would make the stretch since
    the last tap so long that its middle lies farther than [tap] latchup_max_um (less one site pair) from a
    tap (LU.2 / LU.3): for wide cells (a flip-flop) three abutted copies between the row-end taps would leave
    diffusion > 15 um from either. Rows of narrow cells are unchanged by this. width(name) gives a cell's
    width (default: its layout's)."""
    own = ROW_KINDS[row_kind(cell)]
    other = ROW_KINDS["VDDH" if row_kind(cell) == "VDDL" else "VDDL"]
    tap = own["tap"]
    if width is None:
        width = lambda n: layout.canvas(cells.get(n)).width   # noqa: E731
    if context == "taps":
        rows, mirrors = [[tap, cell, tap]], [()]
    elif context == "array":
        a, b, c = own["neighbours"]
        f1, f2 = own["fill"]
        rows = [[tap, a, cell, cell, cell, b, tap], [tap, cell, c, a, cell, cell, tap],
                [f1, cell, tap, c, cell, f2, a, cell, tap]]
        mirrors = [(4,), (5,), (7,)]
        # the other kind's rows: its neighbours, fillers and taps over at least the width of row 2
        oa, ob, oc = other["neighbours"]
        of1, of2 = other["fill"]
        span = sum(width(n) for n in rows[2])
        unit = [oa, of1, ob, oc, of2]
        orow = [other["tap"]]
        while sum(width(n) for n in orow) < span:
            orow += unit
        orow.append(other["tap"])
        rows += [orow, [of1] + orow]
        mirrors += [(3,), (2,)]
    else:
        raise ValueError(context)
    t = template()
    lu = t["tap"]["latchup_max_um"]
    margin = 2 * t["row"]["site_width"]
    widths = {}
    out = []
    for row, mir in zip(rows, mirrors):
        rtap = next(n for n in row if cells.get(n).kind == "tap")
        placed, since, closed = [], 0.0, False   # closed: the stretch began at a tap
        for i, n in enumerate(row):
            if n not in widths:
                widths[n] = width(n)
            w = widths[n]
            if n == rtap:
                placed.append((n, i in mir))
                since, closed = 0.0, True
                continue
            limit = 2 * lu - margin if closed else lu - margin
            if since + w > limit:
                placed.append((rtap, False))
                since, closed = 0.0, True
            placed.append((n, i in mir))
            since += w
        out.append(placed)
    return out


# (y of the row's bottom in row heights, flipped) of the array's rows 0..4
ROW_PLACES = ((0, False), (1, True), (-1, True), (2, False), (-2, False))


def write(cell: str, context: str, path) -> str:
    """Write the context layout; return the top cell name."""
    rows = context_rows(cell, context)
    lib, cvs = _library([n for r in rows for n, _ in r])
    top = gdstk.Cell(f"{cell}__{context}")
    H = template()["row"]["height"]
    for k, row in enumerate(rows):
        # row 0 upright at y = 0; rows 1 and 2 flipped, above (sharing VDDH) and below (sharing VSS); rows 3
        # and 4 upright, above row 1 (sharing its VSS) and below row 2 (sharing its VDDH)
        dy, flipped = ROW_PLACES[k]
        _place_row(top, cvs, [n for n, _ in row], dy * H, flipped=flipped,
                   mirror_at=tuple(i for i, (_, m) in enumerate(row) if m))
    lib.add(top)
    tmp = f"{path}.tmp{os.getpid()}"
    lib.write_gds(tmp)
    os.replace(tmp, path)
    return top.name
