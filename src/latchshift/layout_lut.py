"""gdstk generators for the LUT's and the routing's transmission-gate cells (cell.toml: kind = "custom",
generator = "layout_lut:<fn>"). Every distance below is derived from tech/template.toml.

lsc_tgmux2l: a 2:1 transmission-gate multiplexer on VDDL, Z = SEL ? D1 : D0, taking the select in both
polarities (SEL and SELN; the LUT makes them once per select level and shares them over the level's muxes).

    NMOS row:  D0 | SELN | Z | SEL  | D1         both rows share the three contact columns; every gate is
    PMOS row:  D0 | SEL  | Z | SELN | D1         split between the rows (NMOS half / PMOS half)

SEL and SELN each join a left gate half with a right gate half, so they cross each other and the Z column:
SELN crosses in poly (the left NMOS half runs up, steps right under Z's li1 strap and up again into the
right PMOS half; its contact is the pad over the left NMOS half); SEL joins its two poly pads (left PMOS
half, right NMOS half) with a met1 bridge over Z. D0, Z and D1 are li1 straps from the NMOS to the PMOS
contacts. The cell has no supply connection: VDDL / VDDH / VSS only cross it as the row's rails.

lsc_cbmux4l: the connection box's 4:1 mux, Z = D[{S1,S0}], three such 2:1 blocks side by side on separate
diffusion islands: D0 | M0 | D1 (select S0), M0 | Z | M1 (select S1), D2 | M1 | D3 (select S0). The two M0
columns and the two M1 columns are joined by met1 bridges over the NMOS contacts (crossing D1 / D2); S0
and S0N of the first and third blocks are joined by two met2 lines (S0 at the high poly-contact row, S0N
at the low one). Its selects come from configuration latches (VDDH swing): regular NMOS, no lvtn.

lsc_swpass: a routing switch, a transmission gate between the track pins A and B of two fingers per
device: A | B | A contact columns, every gate split (NMOS half EN, PMOS half ENB); the two NMOS halves
joined by a poly bar under B at the low contact row (EN's pad left of B), the two PMOS halves by a poly
bar at the high row (ENB's pad right of B); the two A columns joined by a met1 bridge over the NMOS
contacts. EN / ENB come from a configuration latch (VDDH swing): regular NMOS, no lvtn.
"""
from __future__ import annotations

from .config import LatchshiftError
from .layout import Builder, snap


def _pad_half(b: Builder) -> tuple[float, float]:
    """Half width / half height of a poly contact's poly pad."""
    r = b.r
    return b.half_con + r["licon_poly_enc"], b.half_con + r["licon_poly_enc_1dir"]


def _tg_geometry(b: Builder, c0: float) -> dict:
    """x positions of one 2:1 block whose first contact column is c0: columns c0 | c1 | c2, the left gate
    (and its pads) at xa, the select-complement riser at xm, the right gate (and SEL's low pad) at xb."""
    r, dv = b.r, b.dv
    hc = b.half_con
    gl = dv["gate_length"] / 2
    ps = r["poly_space"]
    px, py = _pad_half(b)
    li_half = hc                      # li1 pads and straps over a licon are one licon wide
    # a poly pad's li1 sits in the zone between two contact columns' li1 straps
    zone_in = li_half + r["li_space"] + li_half          # column centre to nearest pad centre
    # left zone: pads of SELN (low) and SEL (high) at xa; SELN steps right at xm under Z and up to the
    # right PMOS half; SEL's right pad at xb; poly spacing on both sides of the SELN riser
    xa = snap(c0 + zone_in)
    xm = snap(xa + px + ps + gl)
    xb = snap(xm + gl + ps + px)
    c1 = snap(max(xm, xa + zone_in))                     # Z column (its li1 crosses over the SELN riser)
    c2 = snap(max(xb + zone_in, c1 + 2 * zone_in))
    return dict(c0=c0, c1=c1, c2=c2, xa=xa, xm=xm, xb=xb, zone_in=zone_in)


def _tg_draw(b: Builder, g: dict, d0: str, d1: str, s: str, sn: str, z: str, pins: bool = True,
             cuts: bool = False) -> None:
    """Gates, select wiring and data columns of one 2:1 block (its diffusion already drawn). pins: the
    block's select pads and bridge carry the pin labels (else they are drawn as unlabelled parts of the
    select pins). A data column whose net is not a port of the cell is an internal node (no pin). cuts:
    SEL's mcons are part of its pin (the LEF port names them, so that a router never lands a cut of its
    own partly over one)."""
    cv, r, dv = b.cv, b.r, b.dv
    gl = dv["gate_length"] / 2
    ps = r["poly_space"]
    px, py = _pad_half(b)
    xa, xm, xb = g["xa"], g["xm"], g["xb"]
    g1, g2 = xa, xb                   # gates under their pads (the columns clear every contact)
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
    cv.pin(sn, "li1", *sn_pad, label=pins)
    cv.rect("li1", *s_pad_hi)
    cv.rect("li1", *s_pad_lo)
    # met1 bridge for SEL: over each pad an mcon, joined by an L (across at the high row, down at xb)
    m = r["mcon"] / 2
    ex, ey = m + r["m1_mcon_enc"], m + r["m1_mcon_enc_1dir"]
    for x, y in ((xa, hi_y), (xb, lo_y)):
        _mcon(b, x, y, s if cuts else None)
    cv.pin(s, "met1", xa - ex, hi_y - ey, xb + ex, hi_y + ey, label=pins)
    cv.pin(s, "met1", xb - ex, lo_y - ey, xb + ex, hi_y + ey, label=False)
    # data columns
    for x, net in ((g["c0"], d0), (g["c1"], z), (g["c2"], d1)):
        if net in b.cell.inputs + b.cell.outputs:
            b.drain_col(x, net)
        else:                         # an internal node of a larger cell
            _strap(b, x)


def _strap(b: Builder, x: float) -> None:
    """A column's li1 strap from its NMOS to its PMOS contacts, not a pin (an internal node)."""
    hc = b.half_con
    b.cv.rect("li1", x - hc, b.straps[(x, "n")][0], x + hc, b.straps[(x, "p")][1])


def _mcon(b: Builder, x: float, y: float, net: str | None = None) -> None:
    """An mcon at (x, y); with net, part of that net's pin (in its LEF port: a router that lands its own
    cut on the pin then keeps clear of this one instead of overlapping it partly)."""
    m = b.r["mcon"] / 2
    if net:
        b.cv.pin(net, "mcon", x - m, y - m, x + m, y + m, label=False)
    else:
        b.cv.rect("mcon", x - m, y - m, x + m, y + m)


def _via(b: Builder, net: str, x: float, y: float) -> None:
    """A via at (x, y) with its met1 landing (enclosure 1dir along x), both part of net's pin (the cut in
    its LEF port, as for _mcon)."""
    r = b.r
    v = r["via"] / 2
    b.cv.pin(net, "via", x - v, y - v, x + v, y + v, label=False)
    b.cv.pin(net, "met1", x - v - r["m1_via_enc_1dir"], y - v - r["m1_via_enc"],
             x + v + r["m1_via_enc_1dir"], y + v + r["m1_via_enc"], label=False)


def _m2_line(b: Builder, net: str, x0: float, x1: float, y: float) -> None:
    """A met2 line from the via at (x0, y) to the via at (x1, y), enclosing both (1dir along x)."""
    r = b.r
    v = r["via"] / 2
    half = max(v + r["m2_via_enc"], r["m2_width"] / 2)
    b.cv.pin(net, "met2", x0 - v - r["m2_via_enc_1dir"], y - half, x1 + v + r["m2_via_enc_1dir"], y + half,
             label=False)


def _m1_bridge(b: Builder, net: str, xs: list[float], y: float, pin: bool) -> None:
    """mcons on the li1 straps at xs, joined by a met1 bar at y (a pin of net, or an internal node)."""
    r = b.r
    m = r["mcon"] / 2
    ex, ey = m + r["m1_mcon_enc_1dir"], m + r["m1_mcon_enc"]
    ey = max(ey, m + r["m1_mcon_enc_1dir"])       # the bar is as tall as an mcon landing in either direction
    for x in xs:
        _mcon(b, x, y, net if pin else None)
    if pin:
        b.cv.pin(net, "met1", min(xs) - ex, y - ey, max(xs) + ex, y + ey)
    else:
        b.cv.rect("met1", min(xs) - ex, y - ey, max(xs) + ex, y + ey)


def _no_lvt(b: Builder) -> None:
    """Routing cells: a VDDL cell whose NMOS gates see VDDH-swing selects (regular NMOS in the CDL, so
    frame() draws no lvtn)."""
    cell = b.cell
    if cell.supply != "VDDL":
        raise LatchshiftError(f"{cell.name}: the routing TG generators draw VDDL cells only")
    if b.lvt:
        raise LatchshiftError(f"{cell.name}: a routing cell's NMOS see VDDH selects and must not be lvt")


def tgmux2(b: Builder):
    cell = b.cell
    if cell.supply != "VDDL":
        raise LatchshiftError(f"{cell.name}: the TG mux generator draws VDDL cells only")
    d0, d1, s, sn = cell.inputs
    (z,) = cell.outputs
    g = _tg_geometry(b, b.dv["first_contact_x"])
    right = b.diffusion([g["c0"], g["c1"], g["c2"]], [])
    b.set_width(right)
    b.frame()
    _tg_draw(b, g, d0, d1, s, sn, z)
    b.npc_band()


def _n_row_y(b: Builder, x: float) -> float:
    """Centre of the NMOS contact strap at column x (where the met1 bridges run)."""
    s = b.straps[(x, "n")]
    return snap((s[0] + s[1]) / 2)


def cbmux4(b: Builder):
    """lsc_cbmux4l: Z = D[{S1,S0}] from three 2:1 blocks (see the module text)."""
    cell, r = b.cell, b.r
    _no_lvt(b)
    want = ["D0", "D1", "D2", "D3", "S0", "S0N", "S1", "S1N"]
    if sorted(cell.inputs) != sorted(want) or cell.outputs != ["Z"]:
        raise LatchshiftError(f"{cell.folder / 'cell.toml'}: the 4:1 mux generator needs inputs {want}, output Z")
    # islands: contact-to-diffusion-edge on both sides plus the diffusion space between two blocks
    step = 2 * b.con_to_diff_edge + r["diff_space"]
    g1 = _tg_geometry(b, b.dv["first_contact_x"])
    g2 = _tg_geometry(b, snap(g1["c2"] + step))
    g3 = _tg_geometry(b, snap(g2["c2"] + step))
    for g in (g1, g2, g3):
        right = b.diffusion([g["c0"], g["c1"], g["c2"]], [])
    b.set_width(right)
    b.frame()
    _tg_draw(b, g1, "D0", "D1", "S0", "S0N", "M0", pins=True, cuts=True)
    _tg_draw(b, g2, "M0", "M1", "S1", "S1N", "Z", pins=True, cuts=True)
    _tg_draw(b, g3, "D2", "D3", "S0", "S0N", "M1", pins=False, cuts=True)
    # the third block's selects are the first block's: S0 (met1 L) and S0N (li1 pad) each up by a via
    # to a met2 line over the middle block
    lo_y, hi_y = b.dv["pc_low"], b.dv["pc_high"]
    for g in (g1, g3):
        _via(b, "S0", g["xa"], hi_y)
        _mcon(b, g["xa"], lo_y, "S0N")
        _via(b, "S0N", g["xa"], lo_y)
    _m2_line(b, "S0", g1["xa"], g3["xa"], hi_y)
    _m2_line(b, "S0N", g1["xa"], g3["xa"], lo_y)
    # the internal nodes: M0 (first block's middle, second block's left), M1 (second's right, third's middle)
    y = _n_row_y(b, g1["c1"])
    _m1_bridge(b, "M0", [g1["c1"], g2["c0"]], y, pin=False)
    _m1_bridge(b, "M1", [g2["c2"], g3["c1"]], y, pin=False)
    b.npc_band()


def swpass(b: Builder):
    """lsc_swpass: a two-finger transmission gate between A and B, NMOS gate EN, PMOS gate ENB."""
    cell, cv, r, dv = b.cell, b.cv, b.r, b.dv
    _no_lvt(b)
    if sorted(cell.inputs) != ["A", "EN", "ENB"] or cell.outputs != ["B"]:
        raise LatchshiftError(f"{cell.folder / 'cell.toml'}: the switch generator needs inputs A, EN, ENB, output B")
    gl = dv["gate_length"] / 2
    px, py = _pad_half(b)
    hc = b.half_con
    zone_in = hc + r["li_space"] + hc                    # column centre to the nearest poly-pad centre
    c0 = dv["first_contact_x"]
    xa = snap(c0 + zone_in)                              # left gate, EN's pad (low row)
    c1 = snap(xa + zone_in)                              # B
    xb = snap(c1 + zone_in)                              # right gate, ENB's pad (high row)
    c2 = snap(xb + zone_in)                              # A again
    right = b.diffusion([c0, c1, c2], [])
    b.set_width(right)
    b.frame()
    n_bot = b.rows()["n"][0]
    p_top = b.rows()["p"][1]
    ext = r["gate_ext"]
    lo_y, hi_y = dv["pc_low"], dv["pc_high"]
    low_top = snap(lo_y + py)                            # EN's poly bar: top aligned with its pad
    high_bot = snap(hi_y - py)                           # ENB's poly bar: bottom aligned with its pad
    if high_bot - low_top < r["poly_space"]:
        raise LatchshiftError(f"{cell.name}: template poly-contact rows too close for two poly bars")
    for g in (xa, xb):
        cv.rect("poly", g - gl, n_bot - ext, g + gl, low_top)       # NMOS half (EN)
        cv.rect("poly", g - gl, high_bot, g + gl, p_top + ext)      # PMOS half (ENB)
    cv.rect("poly", xa - gl, low_top - 2 * gl, xb + gl, low_top)
    cv.rect("poly", xa - gl, high_bot, xb + gl, high_bot + 2 * gl)
    cv.pin("EN", "li1", *b.poly_contact(xa, lo_y, xa))
    cv.pin("ENB", "li1", *b.poly_contact(xb, hi_y, xb))
    b.drain_col(c0, "A")
    b.drain_col(c2, "A")
    b.drain_col(c1, "B")
    _m1_bridge(b, "A", [c0, c2], _n_row_y(b, c0), pin=True)
    b.npc_band()
