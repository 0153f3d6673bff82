"""gdstk generators for the sequential cells (shared pulse generator, CPN-LCFF) on the row template.

A cell is described as a left-to-right list of columns ("tokens"): contact columns carrying, per row
(NMOS "n" below, PMOS "p" above), a contacted net, a bare diffusion node ("~", a stack node without a
contact) or nothing (None: no diffusion in that row here); and gate columns carrying, per row, the gate
net (or None) and a channel length. The placer turns the list into x positions from the template's
rules, draws diffusion islands, contacts with their li1 straps, supply connections and the gates; the
cell function then adds poly contacts and the li1 / met1 wiring between named places.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from .cells import Cell
from .config import LatchshiftError
from .layout import Builder, snap

SUPPLIES = ("VSS", "VDDH", "VDDL")


@dataclass
class Col:
    kind: str                   # "c" contact column, "g" gate column
    n: str | None = None
    p: str | None = None
    L: float = 0.0              # gate length (gate columns)
    wn: float | None = None     # island width starting here (contact columns)
    wp: float | None = None
    gap: float = 0.0            # extra space before this column
    x: float = 0.0
    name: str = ""


def C(n, p, wn=None, wp=None, gap=0.0, name=""):
    return Col("c", n, p, wn=wn, wp=wp, gap=gap, name=name)


def G(n, p, L=0.15, gap=0.0, name=""):
    return Col("g", n, p, L=L, gap=gap, name=name)


@dataclass
class Island:
    side: str
    x0: float
    x1: float
    y0: float
    y1: float
    cols: list = field(default_factory=list)


class SeqBuilder(Builder):
    """Builder with a column placer; the frame, rails and implants come from Builder."""

    def __init__(self, cell: Cell):
        super().__init__(cell)
        r = self.r
        self.cg = snap((self.dv["gate_pitch"] - self.dv["gate_length"]) / 2)   # contact centre to gate edge
        self.islands: list[Island] = []
        self.cols: list[Col] = []
        self.named: dict[str, Col] = {}
        self.ranges: dict = {}     # (col index, side) -> (y0, y1) of the diffusion there
        self.hc = self.half_con
        self.li_hw = r["li_width"] / 2

    # ----- placement -----------------------------------------------------------------------
    def place(self, cols: list[Col], x0: float | None = None):
        r = self.r
        x = self.dv["first_contact_x"] if x0 is None else x0
        prev = None
        break_cc = 2 * self.con_to_diff_edge + r["diff_space"]       # contact to contact across a break
        for c in cols:
            if prev is not None:
                if c.kind == "g" and prev.kind == "c":
                    bare = prev.n in ("~", None) and prev.p in ("~", None)
                    x += c.L / 2 + (self.gap_after_bare(prev) if bare else self.cg)
                elif c.kind == "c" and prev.kind == "g":
                    bare = c.n in ("~", None) and c.p in ("~", None)
                    x += prev.L / 2 + (r["poly_space"] / 2 if bare else self.cg)
                elif c.kind == "c" and prev.kind == "c":
                    x += break_cc
                else:
                    raise LatchshiftError(f"{self.cell.name}: two gate columns need a column between them")
            x = snap(x + c.gap)
            c.x = x
            prev = c
        # a bare column (no contact in either row): the gates either side keep poly spacing
        for i, c in enumerate(cols):
            if c.kind == "c" and c.n in ("~", None) and c.p in ("~", None) and 0 < i < len(cols) - 1:
                g0, g1 = cols[i - 1], cols[i + 1]
                need = g0.x + g0.L / 2 + r["poly_space"] + g1.L / 2
                if g1.x < need - 1e-9:
                    raise LatchshiftError(f"{self.cell.name}: gates at {g0.x}, {g1.x} closer than poly spacing")
        self.cols = cols
        for c in cols:
            if c.name:
                self.named[c.name] = c
        self.make_islands()
        return cols[-1].x + self.con_to_diff_edge

    def gap_after_bare(self, prev: Col) -> float:
        # a bare column sits at poly_space / 2 beyond the previous gate's edge; the next gate follows
        return self.r["poly_space"] / 2

    def make_islands(self):
        rows = self.rows()
        for side in ("n", "p"):
            cur = None
            for i, c in enumerate(self.cols):
                v = c.n if side == "n" else c.p
                if c.kind == "c":
                    if v is None:
                        if cur is not None:
                            raise LatchshiftError(f"{self.cell.name}: {side} island open at x={c.x}")
                        continue
                    if cur is None:
                        if v == "~":
                            raise LatchshiftError(f"{self.cell.name}: {side} island starts without a contact")
                        w = c.wn if side == "n" else c.wp
                        y0, y1 = rows[side]
                        if w is not None:
                            if w > y1 - y0 + 1e-9:
                                raise LatchshiftError(f"{self.cell.name}: {side} width {w} above the row")
                            y0, y1 = (y0, snap(y0 + w)) if side == "n" else (snap(y1 - w), y1)
                        cur = Island(side, c.x, c.x, y0, y1, [i])
                    else:
                        cur.cols.append(i)
                        cur.x1 = c.x
                    # an island ends at a contact followed by a column without diffusion in this row
                    nxt = self.cols[i + 1] if i + 1 < len(self.cols) else None
                    nv = None if nxt is None else (nxt.n if side == "n" else nxt.p)
                    ends = nv is None or nxt.kind == "c"     # nothing next, or a break to a new island
                    if ends and v != "~":
                        self.islands.append(cur)
                        cur = None
                    elif ends:
                        raise LatchshiftError(f"{self.cell.name}: {side} island ends without a contact")
                else:
                    if v is not None and cur is None:
                        raise LatchshiftError(f"{self.cell.name}: gate at x={c.x} outside a {side} island")
                    if cur is not None:
                        cur.cols.append(i)
            if cur is not None:
                raise LatchshiftError(f"{self.cell.name}: {side} island not closed")
        for isl in self.islands:
            for i in isl.cols:
                self.ranges[(i, isl.side)] = (isl.y0, isl.y1)

    # ----- drawing -------------------------------------------------------------------------
    def draw_devices(self):
        cv, r = self.cv, self.r
        for isl in self.islands:
            cv.rect("diff", isl.x0 - self.con_to_diff_edge, isl.y0, isl.x1 + self.con_to_diff_edge, isl.y1)
            for i in isl.cols:
                c = self.cols[i]
                v = c.n if isl.side == "n" else c.p
                if c.kind == "c" and v not in ("~", None):
                    self.contacts_on(c.x, isl.y0, isl.y1, isl.side)
        for i, c in enumerate(self.cols):
            if c.kind != "g":
                continue
            hl = c.L / 2
            yn, yp = self.ranges.get((i, "n")), self.ranges.get((i, "p"))
            ext = r["gate_ext"]
            if c.n is not None and c.n == c.p:
                cv.rect("poly", c.x - hl, yn[0] - ext, c.x + hl, yp[1] + ext)
            else:
                if c.n is not None:
                    cv.rect("poly", c.x - hl, yn[0] - ext, c.x + hl, yn[1] + ext)
                if c.p is not None:
                    cv.rect("poly", c.x - hl, yp[0] - ext, c.x + hl, yp[1] + ext)

    def strap(self, i: int, side: str):
        return self.straps[(self.cols[i].x, side)]

    def col_index(self, name: str) -> int:
        return self.cols.index(self.named[name])

    def supplies(self):
        """Every supply contact to its rail: VSS / VDDH by li1, VDDL by mcon-met1-via to the met2 track."""
        r, cv, H = self.r, self.cv, self.H
        hc = self.hc
        for i, c in enumerate(self.cols):
            if c.kind != "c":
                continue
            for side, v in (("n", c.n), ("p", c.p)):
                if v not in SUPPLIES:
                    continue
                s = self.strap(i, side)
                if v == "VSS":
                    if side != "n":
                        raise LatchshiftError(f"{self.cell.name}: VSS on a PMOS contact at x={c.x}")
                    cv.rect("li1", c.x - hc, 0, c.x + hc, s[1])
                elif v == "VDDH":
                    if side != "p":
                        raise LatchshiftError(f"{self.cell.name}: VDDH on an NMOS contact at x={c.x}")
                    cv.rect("li1", c.x - hc, s[0], c.x + hc, H)
                else:
                    y = self.t["vddl"]["y"]
                    m = r["mcon"] / 2
                    cv.rect("li1", c.x - hc, min(s[0], y - m), c.x + hc, max(s[1], y + m))
                    cv.rect("mcon", c.x - m, y - m, c.x + m, y + m)
                    hw = r["via"] / 2 + r["m1_via_enc"]
                    hh = r["via"] / 2 + r["m1_via_enc_1dir"] + 0.01
                    cv.rect("met1", c.x - hw, y - hh, c.x + hw, y + hh)
                    cv.rect("via", c.x - r["via"] / 2, y - r["via"] / 2, c.x + r["via"] / 2, y + r["via"] / 2)

    # ----- wiring helpers ------------------------------------------------------------------
    def li(self, x0, y0, x1, y1):
        return self.cv.rect("li1", x0, y0, x1, y1)

    def li_h(self, xa, xb, y):
        """Horizontal li1 wire at centre y from x=xa to x=xb (the ends cover a contact strap's width)."""
        xa, xb = sorted((xa, xb))
        return self.li(xa - self.hc, y - self.li_hw, xb + self.hc, y + self.li_hw)

    def li_v(self, x, ya, yb):
        ya, yb = sorted((ya, yb))
        return self.li(x - self.hc, ya, x + self.hc, yb)

    def mcon(self, x, y, horizontal=True):
        """mcon with its met1 pad (0.06 enclosure along the wire direction, 0.03 across)."""
        r, cv = self.r, self.cv
        m = r["mcon"] / 2
        cv.rect("mcon", x - m, y - m, x + m, y + m)
        e1, e = r["m1_mcon_enc_1dir"], r["m1_mcon_enc"]
        a, b = (m + e1, m + e) if horizontal else (m + e, m + e1)
        cv.rect("met1", x - a, y - b, x + a, y + b)

    def m1_h(self, xa, xb, y, w=0.14):
        xa, xb = sorted((xa, xb))
        return self.cv.rect("met1", xa, y - w / 2, xb, y + w / 2)

    def m1_v(self, x, ya, yb, w=0.14):
        ya, yb = sorted((ya, yb))
        return self.cv.rect("met1", x - w / 2, ya, x + w / 2, yb)

    def pad(self, x, y, gate_i: int, side: str):
        """Poly contact at (x, y) joined by poly to gate column gate_i (its part in row side)."""
        r, cv = self.r, self.cv
        g = self.cols[gate_i]
        hc = self.hc
        px, py = hc + r["licon_poly_enc"], hc + r["licon_poly_enc_1dir"]
        cv.rect("licon1", x - hc, y - hc, x + hc, y + hc)
        cv.rect("poly", x - px, y - py, x + px, y + py)
        # horizontal poly from the pad to the gate, then the gate's poly down / up to the pad row
        gl = g.L / 2
        if abs(x - g.x) > 1e-9:
            cv.rect("poly", min(x, g.x - gl), y - py, max(x, g.x + gl), y + py)
        yr = self.ranges[(gate_i, side)]
        if side == "n":
            cv.rect("poly", g.x - gl, yr[1], g.x + gl, y + py)
        else:
            cv.rect("poly", g.x - gl, y - py, g.x + gl, yr[0])
        ly = hc + r["li_licon_enc_1dir"]
        return self.li(x - hc, y - ly, x + hc, y + ly)[1:]

    def pad_half(self) -> float:
        return snap(self.hc + self.r["licon_poly_enc"])

    def pad_right_of(self, gate: str) -> float:
        """x of a poly-contact pad just clear (poly spacing) of the right edge of gate column `gate`."""
        g = self.named[gate]
        return snap(g.x + g.L / 2 + self.r["poly_space"] + self.pad_half())

    def pad_left_of(self, gate: str) -> float:
        g = self.named[gate]
        return snap(g.x - g.L / 2 - self.r["poly_space"] - self.pad_half())

    def p_channel_y(self) -> float:
        """Centre of a met1 wire (with mcon pads) over the PMOS row, one met1 space below the VDDL pads."""
        r = self.r
        pad_bot = self.t["vddl"]["y"] - (r["via"] / 2 + r["m1_via_enc_1dir"] + 0.01)
        return snap(pad_bot - r["m1_space"] - r["mcon"] / 2 - r["m1_mcon_enc"] - 0.005)

    def mcon_on_li(self, x, y, horizontal=True):
        """mcon at (x, y) with an li1 patch under it (covers the mcon) and its met1 pad."""
        m = self.r["mcon"] / 2
        self.li(x - self.hc, y - m, x + self.hc, y + m)
        self.mcon(x, y, horizontal)

    def pin(self, net, rect):
        x0, y0, x1, y1 = rect
        self.cv.pin(net, "li1", x0, y0, x1, y1)

    def lvtn(self, x0, x1, y0=0.0, y1=None):
        self.cv.rect("lvtn", x0, y0, x1, self.t["wells"]["lvtn_top"] if y1 is None else y1)


# ----- the cells -------------------------------------------------------------------------------------
def pgen(b0: Builder):
    """Delay chain (INV0 INV1 | INV2), NAND2 with two NMOS stacks, five-finger driver; all VDDL, all lvt."""
    b = SeqBuilder(b0.cell)
    b0.cv = b.cv
    dv = b.dv
    sub = b0.cell.netlist() if b0.cell.cdl_path.is_file() else None
    lc = next(d.l for d in sub.devices if d.name == "XMN0")   # the delay chain's length, from the CDL
    cols = [
        # island A: INV0 (CLK -> C1), INV1 (C1 -> C2) sharing their supply column
        C("C1", "C1", wn=0.42, wp=0.42, name="c1"), G("CLK", "CLK", lc, name="g_clk0"), C("VSS", "VDDL", name="sa"),
        G("C1", "C1", lc, gap=dv["stage_gap"], name="g_c1"), C("C2", "C2", name="c2"),
        # island B: INV2 (C2 -> C3)
        C("VSS", "VDDL", wn=0.42, wp=0.42, name="sb"), G("C2", "C2", lc, name="g_c2"), C("C3", "C3", name="c3"),
        # island C: NAND2; PMOS P4 (C3) and P3 (CLK) share VDDL; NMOS stacks N4A-N3A and N3B-N4B
        C("VSS", "CKPB", wn=0.48, wp=0.83, name="nand_l"), G("C3", "C3", name="g_n4a"),
        C("~", "VDDL", name="nand_m"), G("CLK", "CLK", name="g_n3a"),
        C("CKPB", "CKPB", gap=0.06, name="ckpb"), G("CLK", None, name="g_n3b"), C("~", None),
        G("C3", None, name="g_n4b"), C("VSS", None, name="nand_r"),
    ]
    drv = [C("VSS", "VDDL", wn=0.42, wp=0.83, name="d0")]
    for k in range(5):
        drv += [G("CKPB", "CKPB", name=f"g_d{k}"), C("CKP" if k % 2 == 0 else "VSS", "CKP" if k % 2 == 0 else "VDDL",
                                                   name=f"d{k + 1}")]
    right = b.place(cols + drv)
    b.set_width(right)
    b.frame()
    b.draw_devices()
    b.supplies()
    b.npc_band()
    X = lambda n: b.named[n].x
    I = b.col_index
    lo, hi = dv["pc_low"], dv["pc_high"]
    hc = b.hc
    # C1: drain column -> pad of INV1's gate, just right of the shared supply column (li at pc_low)
    pad_c1 = b.pad(b.pad_right_of("g_clk0"), lo, I("g_c1"), "n")
    b.li_h(X("c1"), pad_c1[2] - hc, lo)
    b.li_v(X("c1"), b.strap(I("c1"), "n")[0], b.strap(I("c1"), "p")[1])
    # CLK: input pad just left of the shared supply column (pc_high): the pin
    pad_clk = b.pad(b.pad_left_of("g_c1"), hi, I("g_clk0"), "p")
    b.pin("CLK", pad_clk)
    # C2: drain column -> INV2's gate, pad over INV2's supply column
    b.li_v(X("c2"), b.strap(I("c2"), "n")[0], b.strap(I("c2"), "p")[1])
    pad_c2 = b.pad(X("sb"), lo, I("g_c2"), "n")
    b.li_h(X("c2"), X("sb"), lo)
    # C3: drain column -> NAND gate N4A/P4 (pad over the NAND's left column), met1 on to N4B
    b.li_v(X("c3"), b.strap(I("c3"), "n")[0], b.strap(I("c3"), "p")[1])
    pad_c3 = b.pad(X("nand_l"), lo, I("g_n4a"), "n")
    b.li_h(X("c3"), X("nand_l"), lo)
    pad_c3b = b.pad(X("nand_r"), lo, I("g_n4b"), "n")
    b.mcon(X("nand_l"), lo)
    b.mcon(X("nand_r"), lo)
    b.m1_h(X("nand_l"), X("nand_r"), lo)
    # CLK on met1 at pc_high to the NAND's N3A/P3 and N3B
    g3a, g3b = b.named["g_n3a"], b.named["g_n3b"]
    x3a = b.pad_right_of("g_n4a")
    b.pad(x3a, hi, I("g_n3a"), "p")
    x3b = X("ckpb") + 2 * hc + b.r["li_space"]
    b.pad(x3b, hi, I("g_n3b"), "n")
    xclk = (pad_clk[0] + pad_clk[2]) / 2
    for x in (xclk, x3a, x3b):
        b.mcon(x, hi)
    b.m1_h(xclk, x3b, hi)
    # CKPB: NMOS output (crossing strap) and the PMOS contact left of P4, joined on met1 over the PMOS row
    b.li_v(X("ckpb"), b.strap(I("ckpb"), "n")[0], b.strap(I("ckpb"), "p")[1])
    yp = b.p_channel_y()
    xdp = X("nand_r")       # the driver's gate pad sits over the empty PMOS row right of the NAND
    for x in (X("nand_l"), X("ckpb")):
        b.mcon_on_li(x, yp)
    pad_d = b.pad(xdp, hi, I("g_d0"), "p")
    b.li(xdp - hc, pad_d[1], xdp + hc, yp + b.r["mcon"] / 2 + 0.0)
    b.mcon(xdp, yp)
    b.m1_h(X("nand_l"), xdp, yp)
    # the driver's five gates joined by a poly bar at pc_high
    g0, g5 = b.named["g_d0"], b.named["g_d4"]
    py = hc + b.r["licon_poly_enc_1dir"]
    b.cv.rect("poly", g0.x, hi - py, g5.x + g5.L / 2, hi + py)
    b.pin("CKPB", (X("ckpb") - hc, b.strap(I("ckpb"), "n")[1], X("ckpb") + hc, b.strap(I("ckpb"), "p")[0]))
    # CKP: the driver's drain columns joined by an li1 bar (the pin)
    outs = [X(f"d{k}") for k in (1, 3, 5)]
    for x in outs:
        i = b.cols.index(b.named[[n for n, c in b.named.items() if c.x == x][0]])
        b.li_v(x, b.strap(i, "n")[0], b.strap(i, "p")[1])
    ym = (lo + hi) / 2
    b.pin("CKP", (outs[0] - hc, ym - b.li_hw, outs[-1] + hc, ym + b.li_hw))


# ----- explicit-coordinate helpers (cells whose two rows do not share one column grid) ---------------
def _row_range(b: SeqBuilder, side: str, w: float):
    y0, y1 = b.rows()[side]
    if w > y1 - y0 + 1e-9:
        raise LatchshiftError(f"{b.cell.name}: {side} width {w} above the row")
    return (y0, snap(y0 + w)) if side == "n" else (snap(y1 - w), y1)


def _island(b: SeqBuilder, side: str, x0c: float, x1c: float, w: float):
    y0, y1 = _row_range(b, side, w)
    e = b.con_to_diff_edge
    b.cv.rect("diff", x0c - e, y0, x1c + e, y1)
    return y0, y1


def _contact(b: SeqBuilder, x: float, side: str, yr, net: str):
    """Diffusion contacts at x with their strap; supplies tied to their rail (VDDL via the met2 track)."""
    b.contacts_on(x, yr[0], yr[1], side)
    s = b.straps[(x, side)]
    hc, r = b.hc, b.r
    if net == "VSS":
        b.li(x - hc, 0, x + hc, s[1])
    elif net == "VDDH":
        b.li(x - hc, s[0], x + hc, b.H)
    elif net == "VDDL":
        y = b.t["vddl"]["y"]
        m = r["mcon"] / 2
        b.li(x - hc, min(s[0], y - m), x + hc, max(s[1], y + m))
        b.cv.rect("mcon", x - m, y - m, x + m, y + m)
        hw = r["via"] / 2 + r["m1_via_enc"]
        hh = r["via"] / 2 + r["m1_via_enc_1dir"] + 0.01
        b.cv.rect("met1", x - hw, y - hh, x + hw, y + hh)
        b.cv.rect("via", x - r["via"] / 2, y - r["via"] / 2, x + r["via"] / 2, y + r["via"] / 2)
    return s


def _gate(b: SeqBuilder, x: float, L: float, yr, down: float | None = None, up: float | None = None):
    """Poly over a diffusion range yr with the gate extension, optionally extended to y=down / y=up."""
    ext = b.r["gate_ext"]
    y0, y1 = yr[0] - ext, yr[1] + ext
    if down is not None:
        y0 = min(y0, down)
    if up is not None:
        y1 = max(y1, up)
    return b.cv.rect("poly", x - L / 2, y0, x + L / 2, y1)


def _pad(b: SeqBuilder, x: float, y: float, joins: list[tuple[float, float]]):
    """Poly contact at (x, y) with a horizontal poly run at the pad's height over every (x0, x1) in joins;
    returns the li1 pad."""
    r, hc = b.r, b.hc
    px, py = b.pad_half(), hc + r["licon_poly_enc_1dir"]
    b.cv.rect("licon1", x - hc, y - hc, x + hc, y + hc)
    b.cv.rect("poly", x - px, y - py, x + px, y + py)
    for x0, x1 in joins:
        b.cv.rect("poly", min(x0, x1, x - px), y - py, max(x0, x1, x + px), y + py)
    ly = hc + r["li_licon_enc_1dir"]
    return b.li(x - hc, y - ly, x + hc, y + ly)[1:]


def _via(b: SeqBuilder, x: float, y: float):
    """mcon + via1 stacked at (x, y) on li1: met1 and met2 pads around them."""
    r = b.r
    m = r["mcon"] / 2
    b.cv.rect("mcon", x - m, y - m, x + m, y + m)
    v = r["via"] / 2
    b.cv.rect("via", x - v, y - v, x + v, y + v)
    a = max(m + r["m1_mcon_enc"], v + r["m1_via_enc"])
    c = max(m + r["m1_mcon_enc_1dir"], v + r["m1_via_enc_1dir"])
    b.cv.rect("met1", x - a, y - c, x + a, y + c)
    b.cv.rect("met2", x - v - r["m2_via_enc"], y - v - r["m1_via_enc_1dir"], x + v + r["m2_via_enc"],
              y + v + r["m1_via_enc_1dir"])


def _m2_h(b, xa, xb, y, w=0.14):
    """Horizontal met2 wire between centre points, its ends squared out by half a width (clean corners)."""
    xa, xb = sorted((xa, xb))
    b.cv.rect("met2", xa - w / 2, y - w / 2, xb + w / 2, y + w / 2)


def _m2_v(b, x, ya, yb, w=0.14):
    ya, yb = sorted((ya, yb))
    b.cv.rect("met2", x - w / 2, ya - w / 2, x + w / 2, yb + w / 2)


def lcff_cpn(b0: Builder):
    """CPN-LCFF. Left to right: I1 (D -> DB, VDDL) | the X stack N1 (D), N3 (CKP), N5 (QFB) with P1 above |
    the keeper I4 / I3 (QFB, Q) | three Q pull-down stacks N2 (DB) - N4 (CKP) with the two P2 fingers
    (gate X) above the middle two. Straps stay in their rows except the outputs DB, X, QFB, Q; D joins N1
    and I1 by a poly run; DB and CKP run on met2 (two horizontal lines), X and Q on met1."""
    b = SeqBuilder(b0.cell)
    b0.cv = b.cv
    dv, r = b.dv, b.r
    sub = b0.cell.netlist()
    dev = {d.name: d for d in sub.devices}
    cg, hc = b.cg, b.hc
    brk = snap(2 * b.con_to_diff_edge + r["diff_space"])
    gp = dv["gate_pitch"]
    lo, hi = dv["pc_low"], dv["pc_high"]
    ph = b.pad_half()
    L = lambda n: dev[n].l
    # ----- x positions
    i0 = dv["first_contact_x"]
    gI = snap(i0 + cg + L("XMN0") / 2)
    i2 = snap(gI + L("XMN0") / 2 + cg)
    sX = snap(i2 + brk)
    gN1 = snap(sX + cg + L("XMN1") / 2)
    gN3 = snap(gN1 + gp)                                    # pad pitch between the two gates
    gN5 = snap(gN3 + gp + dv["lvt_gap"])                    # lvt N3 -> regular N5
    s0 = snap(max(gN5 + L("XMN5") / 2 + cg, sX + L("XMP1") + 2 * cg))   # the stack, or P1 over it
    xP1 = snap((sX + s0) / 2)
    k0 = snap(s0 + brk)
    gK1 = snap(k0 + cg + L("XMN6") / 2)
    k2 = snap(gK1 + L("XMN6") / 2 + cg)
    lk3 = max(L("XMN7"), L("XMP7"))
    gK3 = snap(k2 + cg + lk3 / 2)
    k4 = snap(gK3 + lk3 / 2 + cg)
    gA = snap(k4 + cg + 0.075)
    xpadA = snap(k4 + 2 * hc + r["li_space"])               # DB pad of the first stack, clear of Q's strap
    gB = snap(xpadA + ph + r["poly_space"] + 0.075)
    v1 = snap(gB + 0.075 + cg)
    gC = snap(v1 + gp / 2)
    bb = snap(gC + gp / 2)
    gD = snap(bb + gp / 2)
    q = snap(gD + gp / 2)
    gE = snap(q + gp / 2)
    cc = snap(gE + gp / 2)
    gF = snap(cc + gp / 2)
    v2 = snap(gF + gp / 2)
    b.set_width(v2 + b.con_to_diff_edge)
    b.frame()
    b.npc_band()
    # ----- diffusion, contacts, gates
    wn = lambda n: dev[n].w
    nI = _island(b, "n", i0, i2, wn("XMN0"))
    pI = _island(b, "p", i0, i2, wn("XMP0"))
    nS = _island(b, "n", sX, s0, wn("XMN1"))
    pS = _island(b, "p", sX, s0, wn("XMP1"))
    nK = _island(b, "n", k0, v2, wn("XMN6"))
    pK = _island(b, "p", k0, k4, wn("XMP6"))
    pQ = _island(b, "p", bb, cc, wn("XMP2") / 2)
    for x, yr, net in ((i0, nI, "VSS"), (i0, pI, "VDDL"), (i2, nI, "DB"), (i2, pI, "DB"),
                       (sX, nS, "X"), (sX, pS, "X"), (s0, nS, "VSS"), (s0, pS, "VDDH"),
                       (k0, nK, "QFB"), (k0, pK, "QFB"), (k2, nK, "VSS"), (k2, pK, "VDDH"), (k4, nK, "Q"),
                       (k4, pK, "Q"), (v1, nK, "VSS"), (q, nK, "Q"), (v2, nK, "VSS"),
                       (bb, pQ, "VDDH"), (q, pQ, "Q"), (cc, pQ, "VDDH")):
        _contact(b, x, "n" if yr in (nI, nS, nK) else "p", yr, net)
    yP1 = pS[0] - r["gate_ext"]
    _gate(b, gI, L("XMN0"), (nI[0], pI[1]))                               # N0 / P0: D
    for x, n in ((gN1, "XMN1"), (gN3, "XMN3"), (gN5, "XMN5")):
        _gate(b, x, L(n), nS, up=lo)
    _gate(b, xP1, L("XMP1"), pS)                                          # P1, gate to VSS
    _gate(b, gK1, L("XMN6"), (nK[0], pK[1]))                              # N6 / P6: Q
    _gate(b, gK3, L("XMN7"), nK, up=pK[0] - r["gate_ext"])                # N7 (L short) joins ...
    _gate(b, gK3, L("XMP7"), pK)                                          # ... P7 (L long): QFB
    for x in (gA, gB, gC, gF):
        _gate(b, x, 0.15, nK, up=lo)
    for x in (gD, gE):
        _gate(b, x, 0.15, nK, up=lo)                                      # N2B / N2C: DB
        _gate(b, x, L("XMP2"), pQ, down=hi)                               # P2 fingers: X
    # ----- straps through the band: DB, X, QFB, Q
    for x, ya, yb in ((i2, nI, pI), (sX, nS, pS), (k0, nK, pK), (k4, nK, pK)):
        b.li_v(x, b.straps[(x, "n")][0], b.straps[(x, "p")][1])
    # ----- D: pad over I1's supply column (the pin), poly run at pc_low to N0/P0 and on to N1
    padD = _pad(b, i0, lo, [(i0, gN1 + L("XMN1") / 2)])
    b.pin("D", padD)
    # ----- P1's gate to VSS: pad at pc_high under P1 (clear of X's strap), li1 down to the VSS rail
    xv = snap(sX + 2 * hc + r["li_space"] + 0.04)
    _pad(b, xv, hi, [])
    b.cv.rect("poly", xv - ph, hi, xv + ph, yP1 + 0.01)
    b.li(xv - hc, 0, xv + hc, hi)
    # ----- QFB: k0 -> N5's pad (pc_low) and -> I3's gate pad right of I4's gate (pc_low)
    _pad(b, gN5, lo, [])
    xk3 = snap(gK1 + L("XMN6") / 2 + r["poly_space"] + ph)
    _pad(b, xk3, lo, [(xk3, gK3)])
    b.li_h(gN5, xk3, lo)
    # ----- Q: k4 -> I4's gate pad left of I3's gate (pc_high); on to the pull-down stacks and P2 on met1
    xk1 = snap(gK3 - L("XMN7") / 2 - r["poly_space"] - ph)
    _pad(b, xk1, hi, [(gK1, xk1)])
    b.li_h(xk1, k4, hi)
    b.pin("Q", (k4 - hc, b.straps[(k4, "n")][0], k4 + hc, b.straps[(k4, "p")][1]))
    yA = snap(sum(b.straps[(q, "n")]) / 2)
    b.mcon(k4, yA)
    b.mcon(q, yA)
    b.m1_h(k4, q, yA)
    yG = b.p_channel_y()
    b.mcon_on_li(k4, yG)
    b.mcon_on_li(q, yG)
    b.m1_h(k4, q, yG)
    # ----- X: sX -> the P2 fingers' poly run (pad over Q's column, pc_high), met1 at pc_high
    _pad(b, q, hi, [(gD, gE)])
    b.mcon(sX, hi)
    b.mcon(q, hi)
    b.m1_h(sX, q, hi)
    # ----- DB: i2 -> first stack's N2 pad, and the N2 pair's poly run (pad over Q's column, pc_low): met2
    ydb = snap(hi - 0.095)
    _pad(b, xpadA, lo, [(xpadA, gA)])
    _pad(b, q, lo, [(gD, gE)])
    for x in (xpadA, q):
        _via(b, x, lo)
        _m2_v(b, x, lo, ydb)
    _via(b, i2, ydb)
    _m2_h(b, i2, q, ydb)
    # ----- CKP: N3's pad (the pin), the N4 pair's poly run (pad over v1), the last N4: met2 low
    yck = snap(lo - 0.485)
    pc = _pad(b, gN3, lo, [])
    b.pin("CKP", pc)
    _pad(b, v1, lo, [(gB, gC)])
    _pad(b, gF, lo, [])
    for x in (gN3, v1, gF):
        _via(b, x, lo)
        _m2_v(b, x, lo, yck)
    _m2_h(b, gN3, gF, yck)
    # ----- lvtn over the lvt NMOS only: I1, N1, N3 on the left; the pull-down stacks on the right
    e = r["lvtn_gate_enc"]
    w = b.t["wells"]
    b.lvtn(0, gN3 + L("XMN3") / 2 + e, w["implant_inset"])
    b.lvtn(snap((gK3 + L("XMN7") / 2 + gA - 0.075) / 2), b.cv.width, w["implant_inset"])
