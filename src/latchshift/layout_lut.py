"""gdstk generators for the LUT's leaf cells (cell.toml: kind = "custom", generator = "layout_lut:<fn>").

lsc_tgmux2l: a 2:1 transmission-gate multiplexer on VDDL, Z = SEL ? D1 : D0, taking the select in both
polarities (SEL and SELN; the LUT makes them once per select level and shares them over the level's muxes).

    NMOS row:  D0 | SELN | Z | SEL  | D1         both rows share the three contact columns; every gate is
    PMOS row:  D0 | SEL  | Z | SELN | D1         split between the rows (NMOS half / PMOS half)

SEL and SELN each join a left gate half with a right gate half, so they cross each other and the Z column:
SELN crosses in poly (the left NMOS half runs up, steps right under Z's li1 strap and up again into the
right PMOS half; its contact is the pad over the left NMOS half); SEL joins its two poly pads (left PMOS
half, right NMOS half) with a met1 bridge over Z. D0, Z and D1 are li1 straps from the NMOS to the PMOS
contacts. The cell has no supply connection: VDDL / VDDH / VSS only cross it as the row's rails.
Every distance below is derived from tech/template.toml.
"""
from __future__ import annotations

from .config import LatchshiftError
from .layout import Builder, snap


def _pad_half(b: Builder) -> tuple[float, float]:
    """Half width / half height of a poly contact's poly pad."""
    r = b.r
    return b.half_con + r["licon_poly_enc"], b.half_con + r["licon_poly_enc_1dir"]


def tgmux2(b: Builder):
    cell, r, dv = b.cell, b.r, b.dv
    if cell.supply != "VDDL":
        raise LatchshiftError(f"{cell.name}: the TG mux generator draws VDDL cells only")
    d0, d1, s, sn = cell.inputs
    (z,) = cell.outputs
    hc = b.half_con
    gl = dv["gate_length"] / 2
    ps = r["poly_space"]
    px, py = _pad_half(b)
    li_half = hc                      # li1 pads and straps over a licon are one licon wide
    c0 = dv["first_contact_x"]
    # a poly pad's li1 sits in the zone between two contact columns' li1 straps
    zone_in = li_half + r["li_space"] + li_half          # column centre to nearest pad centre
    # left zone: pads of SELN (low) and SEL (high) at xa; SELN steps right at xm under Z and up to the
    # right PMOS half; SEL's right pad at xb; poly spacing on both sides of the SELN riser
    xa = snap(c0 + zone_in)
    xm = snap(xa + px + ps + gl)
    xb = snap(xm + gl + ps + px)
    c1 = snap(max(xm, xa + zone_in))                     # Z column (its li1 crosses over the SELN riser)
    c2 = snap(max(xb + zone_in, c1 + 2 * zone_in))
    # gates under their pads (the columns are far enough apart that the gates clear every contact)
    g1, g2 = xa, xb
    right = b.diffusion([c0, c1, c2], [])
    b.set_width(right)
    b.frame()
    cv = b.cv
    n_bot = b.rows()["n"][0]
    p_top = b.rows()["p"][1]
    ext = r["gate_ext"]
    lo_y, hi_y = dv["pc_low"], dv["pc_high"]
    # gate halves: NMOS halves up to the low pad row, PMOS halves down to the high pad row / SELN step
    cv.rect("poly", g1 - gl, n_bot - ext, g1 + gl, lo_y)
    cv.rect("poly", g2 - gl, n_bot - ext, g2 + gl, lo_y)
    cv.rect("poly", g1 - gl, hi_y, g1 + gl, p_top + ext)
    # SELN: pad over the left NMOS half, a step under Z, the riser at xm, a step to the right PMOS half
    sn_pad = b.poly_contact(xa, lo_y, g1)
    low_top = lo_y + py
    cv.rect("poly", xa, low_top - 2 * gl, xm + gl, low_top)
    high_bot = snap(lo_y + py + ps)
    cv.rect("poly", xm - gl, low_top - 2 * gl, xm + gl, high_bot + 2 * gl)
    cv.rect("poly", xm - gl, high_bot, g2 + gl, high_bot + 2 * gl)
    cv.rect("poly", g2 - gl, high_bot, g2 + gl, p_top + ext)
    # SEL: pad over the left PMOS half (high row) and over the right NMOS half (low row)
    s_pad_hi = b.poly_contact(xa, hi_y, g1)
    s_pad_lo = b.poly_contact(xb, lo_y, g2)
    cv.pin(sn, "li1", *sn_pad)
    cv.rect("li1", *s_pad_hi)
    cv.rect("li1", *s_pad_lo)
    # met1 bridge for SEL: over each pad an mcon, joined by an L (across at the high row, down at xb)
    m = r["mcon"] / 2
    ex, ey = m + r["m1_mcon_enc"], m + r["m1_mcon_enc_1dir"]
    for x, y in ((xa, hi_y), (xb, lo_y)):
        cv.rect("mcon", x - m, y - m, x + m, y + m)
    cv.pin(s, "met1", xa - ex, hi_y - ey, xb + ex, hi_y + ey)
    cv.pin(s, "met1", xb - ex, lo_y - ey, xb + ex, hi_y + ey, label=False)
    # data columns
    for x, net in ((c0, d0), (c1, z), (c2, d1)):
        b.drain_col(x, net)
    b.npc_band()
