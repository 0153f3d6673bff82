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


def write(cell: str, context: str, path) -> str:
    """Write the context layout; return the top cell name."""
    tap = "lsc_tap"
    if context == "taps":
        rows = [[tap, cell, tap]]
        mirrors = [()]
    elif context == "array":
        a, b, c = NEIGHBOURS
        # row 0 upright; row 1 above it, flipped, sharing VDDH; row 2 below it, flipped, sharing VSS,
        # shifted by fillers so that its cells sit diagonally to row 0's (corner-to-corner cases)
        rows = [[tap, a, cell, cell, cell, b, tap], [tap, cell, c, a, cell, cell, tap],
                ["lsc_fill_1", cell, tap, c, cell, "lsc_fill_2", a, cell, tap]]
        mirrors = [(4,), (5,), (7,)]
    else:
        raise ValueError(context)
    lib, cvs = _library([n for r in rows for n in r])
    top = gdstk.Cell(f"{cell}__{context}")
    H = template()["row"]["height"]
    for k, row in enumerate(rows):
        # row 0 upright at y = 0; rows 1 and 2 flipped, above (sharing VDDH) and below (sharing VSS)
        _place_row(top, cvs, row, (0.0, H, -H)[k], flipped=(k > 0), mirror_at=mirrors[k])
    lib.add(top)
    tmp = f"{path}.tmp{os.getpid()}"
    lib.write_gds(tmp)
    os.replace(tmp, path)
    return top.name
