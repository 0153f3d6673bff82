"""gdstk generators for the row cells, driven only by tech/template.toml.

A cell is a row of contact columns and gates (the "stack"), a frame (rails, wells, implants, the
VDDL met2 track) and a few li1/poly connections that depend on the cell's topology.
"""
from __future__ import annotations

import math
import os
from dataclasses import dataclass, field

import gdstk

from .cells import Cell
from .config import LatchshiftError, template

LAYERS = {
    "nwell": (64, 20), "nwell.label": (64, 5), "nwell.pin": (64, 16),
    "pwell.label": (64, 59), "pwell.pin": (122, 16),
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon1": (66, 44), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "li1": (67, 20), "li1.label": (67, 5), "li1.pin": (67, 16), "mcon": (67, 44),
    "met1": (68, 20), "met1.label": (68, 5), "met1.pin": (68, 16), "via": (68, 44),
    "met2": (69, 20), "met2.label": (69, 5), "met2.pin": (69, 16),
    "areaid.standardc": (81, 4), "prBoundary": (235, 4),
}
GRID = 0.005


def snap(v: float) -> float:
    return round(round(v / GRID) * GRID, 4)


@dataclass
class Canvas:
    name: str
    width: float = 0.0
    shapes: list = field(default_factory=list)   # (layer, x0, y0, x1, y1)
    labels: list = field(default_factory=list)   # (layer, text, x, y)
    pins: dict = field(default_factory=dict)     # pin name -> list of (layer, x0, y0, x1, y1)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.shapes.append((layer, x0, y0, x1, y1))
        return (layer, x0, y0, x1, y1)

    def pin(self, net, layer, x0, y0, x1, y1, label=True):
        r = self.rect(layer, x0, y0, x1, y1)
        self.pins.setdefault(net, []).append(r)
        if label:
            self.rect(layer + ".pin", x0, y0, x1, y1)
            self.labels.append((layer + ".label", net, snap((r[1] + r[3]) / 2), snap((r[2] + r[4]) / 2)))

    def to_gds(self) -> gdstk.Cell:
        c = gdstk.Cell(self.name)
        for layer, x0, y0, x1, y1 in self.shapes:
            l, d = LAYERS[layer]
            c.add(gdstk.rectangle((x0, y0), (x1, y1), layer=l, datatype=d))
        for layer, text, x, y in self.labels:
            l, d = LAYERS[layer]
            c.add(gdstk.Label(text, (x, y), layer=l, texttype=d))
        return c


class Builder:
    """Draws one cell on the template."""

    def __init__(self, cell: Cell):
        self.cell = cell
        self.t = template()
        self.r = self.t["rules"]
        self.dv = self.t["devices"]
        self.cv = Canvas(cell.name)
        self.vddl = cell.supply == "VDDL"
        # frame() lays lvtn under the whole NMOS row of a VDDL cell whose CDL has lvt NMOS (its gates see
        # VDDL signals); a VDDL cell driven from VDDH (lsc_invlh_1, the routing switches) has regular NMOS
        # and no lvtn; VDDH cells with some lvt devices draw their own lvtn over those devices only
        self.lvt = self.vddl and any(d.model.endswith("_lvt") for d in cell.netlist().devices if d.kind == "n")
        self.H = self.t["row"]["height"]
        # contact and strap geometry derived from the rules
        self.half_con = self.r["licon"] / 2
        self.con_to_diff_edge = self.half_con + self.r["licon_diff_enc"]
        self.straps: dict = {}   # (x, side) -> [y0, y1] of the li1 strap over the contacts

    # ----- frame -------------------------------------------------------------------------
    def set_width(self, right_edge_of_content: float, min_sites: int = 1):
        site = self.t["row"]["site_width"]
        margin = self.r["diff_space"] / 2
        sites = max(min_sites, math.ceil(round((right_edge_of_content + margin) / site, 6)))
        self.cv.width = snap(sites * site)

    def frame(self, implants: str = "logic"):
        t, cv, W, H = self.t, self.cv, self.cv.width, self.H
        rails, wells = t["rails"], t["wells"]
        cv.rect("prBoundary", 0, 0, W, H)
        cv.rect("areaid.standardc", 0, 0, W, H)
        ext = wells["nwell_ext"]
        cv.rect("nwell", -ext, wells["nwell_bot"], W + ext, H + ext)
        for net, y in (("VSS", 0.0), ("VDDH", H)):
            cv.rect("li1", 0, y - rails["li1_width"] / 2, W, y + rails["li1_width"] / 2)
            cv.pin(net, "met1", 0, y - rails["met1_width"] / 2, W, y + rails["met1_width"] / 2)
            x = rails["mcon_offset"]
            while x < W:
                cv.rect("mcon", x - self.r["mcon"] / 2, y - self.r["mcon"] / 2,
                        x + self.r["mcon"] / 2, y + self.r["mcon"] / 2)
                x += rails["mcon_pitch"]
        if self.cell.vddl_track:   # only cells that draw from VDDL, and the VDDL-row fill and tap
            v = t["vddl"]
            cv.pin("VDDL", "met2", 0, v["y"] - v["width"] / 2, W, v["y"] + v["width"] / 2)
        split = wells["implant_split"]
        inset = wells["implant_inset"]
        if implants == "logic":
            cv.rect("nsdm", 0, inset, W, split)
            cv.rect("psdm", 0, split, W, H - inset)
            # body pins of the devices: the nwell (VPB) and the substrate (VNB)
            self.body_pins()
            if self.lvt:
                cv.rect("lvtn", 0, inset, W, wells["lvtn_top"])
        elif implants == "tap":
            tp = t["tap"]
            if split - tp["psdm_top"] < self.r["implant_space"] or tp["nsdm_bot"] - split < self.r["implant_space"]:
                raise LatchshiftError("template: tap implants too close to the logic implant split")
            cv.rect("psdm", 0, inset, W, tp["psdm_top"])
            cv.rect("nsdm", 0, tp["nsdm_bot"], W, H - inset)
        elif implants == "fill":
            self.body_pins()

    def body_pins(self):
        """VPB on the nwell and VNB on the substrate: small pin shapes with their labels inside."""
        W, wells = self.cv.width, self.t["wells"]
        x = snap(W / 2)
        for net, layer, y in (("VPB", "nwell", snap((wells["nwell_bot"] + self.H) / 2)),
                              ("VNB", "pwell", snap(wells["nwell_bot"] / 2))):
            self.cv.rect(layer + ".pin", x - 0.05, y - 0.05, x + 0.05, y + 0.05)
            self.cv.labels.append((layer + ".label", net, x, y))

    # ----- devices -----------------------------------------------------------------------
    def rows(self):
        d = self.dv
        return {"n": (d["n_bot"], d["n_top"]), "p": (d["p_bot"], d["p_top"])}

    def contacts(self, x: float, side: str, layer="diff"):
        """A column of licons on diffusion (or tap) with its li1 strap; returns the strap's y range."""
        y0, y1 = self.rows()[side]
        pitch = self.r["licon"] + self.r["licon_space"]
        usable = (y1 - y0) - 2 * self.r["licon_diff_enc"]
        n = int((usable + self.r["licon_space"]) // pitch + 1e-9)
        if n < 1:
            raise LatchshiftError(f"{self.cell.name}: diffusion too narrow for a contact")
        group = n * self.r["licon"] + (n - 1) * self.r["licon_space"]
        start = snap((y0 + y1 - group) / 2)
        hc = self.half_con
        for i in range(n):
            yb = start + i * pitch
            self.cv.rect("licon1", x - hc, yb, x + hc, yb + self.r["licon"])
        ext = self.r["li_licon_enc_1dir"]
        strap = [snap(start - ext), snap(start + group + ext)]
        self.cv.rect("li1", x - hc, strap[0], x + hc, strap[1])
        self.straps[(x, side)] = strap
        return strap

    def diffusion(self, cols: list[float], gates: list[float], p_cols: list[float] | None = None,
                  n_gates: dict | None = None, bare: set | None = None):
        """One diffusion island per side spanning its columns (p_cols: the PMOS island's, if it is
        shorter), the gates over both islands, and n_gates {x: top y} over the NMOS island only.
        Columns in bare {(x, side)} get no contact (a series node inside the diffusion)."""
        cv, r = self.cv, self.r
        ext = self.con_to_diff_edge
        for side, (y0, y1) in self.rows().items():
            sc = cols if side == "n" or p_cols is None else p_cols
            cv.rect("diff", sc[0] - ext, y0, sc[-1] + ext, y1)
            for x in sc:
                if (x, side) not in (bare or set()):
                    self.contacts(x, side)
        gl = self.dv["gate_length"] / 2
        n_bot, p_top = self.rows()["n"][0], self.rows()["p"][1]
        for g in gates:
            cv.rect("poly", g - gl, n_bot - r["gate_ext"], g + gl, p_top + r["gate_ext"])
        for g, top in (n_gates or {}).items():
            cv.rect("poly", g - gl, n_bot - r["gate_ext"], g + gl, top)
        return cols[-1] + ext

    def supply_col(self, x: float):
        """Source column: NMOS to the VSS rail, PMOS to VDDH rail or to the VDDL met2 track."""
        self.ground(x)
        self.power(x)

    def ground(self, x: float):
        """NMOS source contacts at x to the VSS rail."""
        hc = self.half_con
        self.cv.rect("li1", x - hc, 0, x + hc, self.straps[(x, "n")][1])

    def power(self, x: float):
        """PMOS source contacts at x to the VDDH rail, or (VDDL cells) to the VDDL met2 track."""
        cv, H = self.cv, self.H
        hc = self.half_con
        ps = self.straps[(x, "p")]
        if not self.vddl:
            cv.rect("li1", x - hc, ps[0], x + hc, H)
            return
        y = self.t["vddl"]["y"]
        r = self.r
        if not (ps[0] <= y - r["mcon"] / 2 and y + r["mcon"] / 2 <= ps[1]):
            raise LatchshiftError(f"{self.cell.name}: VDDL track y={y} misses the PMOS source strap {ps}")
        cv.rect("mcon", x - r["mcon"] / 2, y - r["mcon"] / 2, x + r["mcon"] / 2, y + r["mcon"] / 2)
        hw = r["via"] / 2 + r["m1_via_enc"]
        hh = r["via"] / 2 + r["m1_via_enc_1dir"] + 0.01
        cv.rect("met1", x - hw, y - hh, x + hw, y + hh)
        cv.rect("via", x - r["via"] / 2, y - r["via"] / 2, x + r["via"] / 2, y + r["via"] / 2)

    def drain_col(self, x: float, net: str):
        """Output column: one li1 strap from the NMOS contacts to the PMOS contacts (a pin)."""
        hc = self.half_con
        self.cv.pin(net, "li1", x - hc, self.straps[(x, "n")][0], x + hc, self.straps[(x, "p")][1])

    def poly_contact(self, x: float, y: float, to_x: float):
        """A licon on a poly pad at (x, y), the pad extended in poly to x = to_x; returns li1 pad."""
        r, cv = self.r, self.cv
        hc = self.half_con
        px = hc + r["licon_poly_enc"]
        py = hc + r["licon_poly_enc_1dir"]
        cv.rect("licon1", x - hc, y - hc, x + hc, y + hc)
        cv.rect("poly", min(x - px, to_x), y - py, max(x + px, to_x), y + py)
        ly = hc + r["li_licon_enc_1dir"]
        return (x - hc, y - ly, x + hc, y + ly)

    def npc_band(self):
        w = self.t["wells"]
        self.cv.rect("npc", 0, w["npc_bot"], self.cv.width, w["npc_top"])

    def bar(self, net: str, xs: list[float], y: float):
        """A horizontal li1 bar joining the drain straps at xs."""
        if len(xs) > 1:
            hl = self.r["li_width"] / 2
            self.cv.pin(net, "li1", xs[0] - self.half_con, y - hl, xs[-1] + self.half_con, y + hl)

    # ----- topologies --------------------------------------------------------------------
    def inverter(self):
        nf = int(self.cell.params["fingers"])
        x0, gp = self.dv["first_contact_x"], self.dv["gate_pitch"]
        cols = [snap(x0 + i * gp) for i in range(nf + 1)]
        gates = [snap(x0 + gp / 2 + i * gp) for i in range(nf)]
        a, y = self.cell.inputs[0], self.cell.outputs[0]
        right = self.diffusion(cols, gates)
        self.set_width(right)
        self.frame()
        drains = cols[1::2]
        for x in cols[0::2]:
            self.supply_col(x)
        for x in drains:
            self.drain_col(x, y)
        self.bar(y, drains, (self.dv["pc_low"] + self.dv["pc_high"]) / 2)
        pad = self.poly_contact(cols[0], self.dv["pc_low"], gates[-1] + self.dv["gate_length"] / 2)
        top = self.straps[(cols[0], "p")][0] - self.dv["pin_gap"]
        self.cv.pin(a, "li1", pad[0], pad[1], pad[2], top)
        self.npc_band()

    def buffer(self):
        """Stage 1 (one finger) shares its source with stage 2 (fingers); D1 - g1 - S - g2 - Y ..."""
        nf = int(self.cell.params["fingers"])
        dv, r = self.dv, self.r
        gp, gl = dv["gate_pitch"], dv["gate_length"] / 2
        c0 = dv["first_contact_x"]
        g1, c1 = snap(c0 + gp / 2), snap(c0 + gp)
        g2 = [snap(c1 + gp / 2 + dv["stage_gap"] + i * gp) for i in range(nf)]
        c2 = [snap(g + gp / 2) for g in g2]
        a, y = self.cell.inputs[0], self.cell.outputs[0]
        right = self.diffusion([c0, c1] + c2, [g1] + g2)
        self.set_width(right)
        self.frame()
        hc = self.half_con
        # internal node X: drain strap of stage 1 at c0, a bar to a poly contact on the stage-2 poly
        self.cv.rect("li1", c0 - hc, self.straps[(c0, "n")][0], c0 + hc, self.straps[(c0, "p")][1])
        px = hc + r["licon_poly_enc"]            # half width of a poly contact pad
        xl = snap(g1 + gl + r["poly_space"] + px + 0.02)
        pad = self.poly_contact(xl, dv["pc_low"], g2[-1] + gl)
        self.cv.rect("li1", c0 - hc, pad[1], pad[2], pad[3])
        # input A: poly contact on g1, just below the PMOS row, right of g1
        xa = snap(g2[0] - gl - r["poly_space"] - px - 0.01)
        pad = self.poly_contact(xa, dv["pc_high"], g1)
        top = self.straps[(c1, "p")][0] - dv["pin_gap"]
        self.cv.pin(a, "li1", pad[0], pad[1], pad[2], top)
        self.supply_col(c1)
        drains = c2[0::2]
        for x in c2[1::2]:
            self.supply_col(x)
        for x in drains:
            self.drain_col(x, y)
        self.bar(y, drains, (dv["pc_low"] + dv["pc_high"]) / 2)
        self.npc_band()

    def gate2(self, series: str):
        """Two-input NAND (series = "n") or NOR (series = "p"), one finger per input.

        Columns c0 | gA | c1 | gB | c2, gB offset by stage_gap so that B's poly contact fits right of gA.
        The series side has no contact at c1 and its supply at c0; the parallel side has its supply at c1
        and the output at c0 and c2, joined by a li1 bar on the poly-contact row nearer the parallel
        side. A (at c0) and B (right of gA) are contacted on the other poly-contact row.
        """
        dv, r = self.dv, self.r
        gp, gl, hc = dv["gate_pitch"], dv["gate_length"] / 2, self.half_con
        c0 = dv["first_contact_x"]
        ga, c1 = snap(c0 + gp / 2), snap(c0 + gp)
        gb = snap(c1 + gp / 2 + dv["stage_gap"])
        c2 = snap(gb + gp / 2)
        a, b = self.cell.inputs
        y = self.cell.outputs[0]
        par = "p" if series == "n" else "n"
        right = self.diffusion([c0, c1, c2], [ga, gb], bare={(c1, series)})
        self.set_width(right)
        self.frame()
        px = hc + r["licon_poly_enc"]
        xl = snap(ga + gl + r["poly_space"] + px + 0.02)
        pin_row, bar_row = (dv["pc_low"], dv["pc_high"]) if series == "n" else (dv["pc_high"], dv["pc_low"])
        (self.ground if series == "n" else self.power)(c0)
        (self.power if series == "n" else self.ground)(c1)
        self.drain_col(c2, y)
        hl = r["li_width"] / 2
        self.cv.pin(y, "li1", c0 - hc, bar_row - hl, c2 + hc, bar_row + hl)
        s0 = self.straps[(c0, par)]
        self.cv.pin(y, "li1", c0 - hc, min(s0[0], bar_row - hl), c0 + hc, max(s0[1], bar_row + hl))
        for net, x, g in ((a, c0, ga), (b, xl, gb)):
            pad = self.poly_contact(x, pin_row, g)
            self.cv.pin(net, "li1", *pad)
        self.npc_band()

    def tie(self, high: bool):
        dv = self.dv
        c0 = dv["first_contact_x"]
        g, c1 = snap(c0 + dv["gate_pitch"] / 2), snap(c0 + dv["gate_pitch"])
        out = self.cell.outputs[0]
        right = self.diffusion([c0, c1], [g])
        self.set_width(right)
        self.frame()
        self.supply_col(c0)
        hc = self.half_con
        gap = dv["pin_gap"]
        if high:   # NMOS diode pulls the gate node low; PMOS drives HI
            pad = self.poly_contact(c0, dv["pc_low"], g)
            self.cv.rect("li1", c0 - hc, pad[1], c1 + hc, pad[3])
            self.cv.rect("li1", c1 - hc, self.straps[(c1, "n")][0], c1 + hc, pad[3])
            self.cv.pin(out, "li1", c1 - hc, pad[3] + gap, c1 + hc, self.straps[(c1, "p")][1])
        else:      # PMOS diode pulls the gate node high; NMOS drives LO
            pad = self.poly_contact(c0, dv["pc_high"], g)
            self.cv.rect("li1", c0 - hc, pad[1], c1 + hc, pad[3])
            self.cv.rect("li1", c1 - hc, pad[1], c1 + hc, self.straps[(c1, "p")][1])
            self.cv.pin(out, "li1", c1 - hc, self.straps[(c1, "n")][0], c1 + hc, pad[1] - gap)
        self.npc_band()

    def cfglatch(self):
        """Configuration latch: cross-coupled VDDH inverters written through two lvt NMOS pass gates.

        NMOS row: BL | WL | Q | g(QN) | VSS | g(Q) | QN | WL | BLB;  PMOS row: Q | g(QN) | VDDH | g(Q) | QN.
        Both cross-coupling poly contacts sit in the supply column (Q's at pc_low, QN's at pc_high); the
        word line runs across the cell on met1 so that abutted latches share it.
        """
        self.dv = dict(self.dv, p_bot=self.dv["cfg_p_bot"])   # a narrower, weaker PMOS row
        dv, r, w = self.dv, self.r, self.t["wells"]
        gp, gl, hc = dv["gate_pitch"], dv["gate_length"] / 2, self.half_con
        half = gp / 2
        c0 = dv["first_contact_x"]
        g1, c1 = snap(c0 + half), snap(c0 + gp)
        g2 = snap(c1 + half + dv["lvt_gap"])
        c2 = snap(g2 + half + dv["cross_gap"])
        g3 = snap(c2 + half + dv["cross_gap"])
        c3 = snap(g3 + half + dv["lvt_gap"])
        g4, c4 = snap(c3 + half), snap(c3 + gp)
        px, py = hc + r["licon_poly_enc"], hc + r["licon_poly_enc_1dir"]
        wl_top = dv["pc_low"] + py
        right = self.diffusion([c0, c1, c2, c3, c4], [g2, g3], p_cols=[c1, c2, c3], n_gates={g1: wl_top, g4: wl_top})
        self.set_width(right)
        self.frame()
        W = self.cv.width
        self.supply_col(c2)
        q, qn = self.cell.outputs
        bl, blb = [p for p in self.cell.inputs if p != "WL"]
        self.drain_col(c1, q)
        self.drain_col(c3, qn)
        for x, net in ((c0, bl), (c4, blb)):
            s = self.straps[(x, "n")]
            self.cv.pin(net, "li1", x - hc, s[0], x + hc, s[1])
        # cross-coupling: g3 (input Q) contacted at (c2, pc_low), g2 (input QN) at (c2, pc_high)
        pad = self.poly_contact(c2, dv["pc_low"], g3 + gl)
        self.cv.pin(q, "li1", c1 - hc, pad[1], pad[2], pad[3])
        pad = self.poly_contact(c2, dv["pc_high"], g2 - gl)
        self.cv.pin(qn, "li1", pad[0], pad[1], c3 + hc, pad[3])
        # word line: poly contacts left of g1 and right of g4, joined by a met1 line across the cell
        m = r["mcon"] / 2
        for x, g in ((c0, g1), (c4, g4)):
            pad = self.poly_contact(x, dv["pc_low"], g)
            self.cv.rect("li1", *pad)
            self.cv.rect("mcon", x - m, dv["pc_low"] - m, x + m, dv["pc_low"] + m)
        # the line stops half a met1 space short of both edges: abutted latches (of one array row) need
        # a jumper; a placer that abuts latches of two different word lines makes no short
        hm = m + r["m1_mcon_enc"]
        inset = r["m1_space"] / 2
        self.cv.pin("WL", "met1", inset, dv["pc_low"] - hm, W - inset, dv["pc_low"] + hm)
        # lvtn over the two pass gates only, out to the cell edges (it merges with a VDDL neighbour's)
        e = r["lvtn_gate_enc"]
        n_bot, n_top = self.rows()["n"]
        self.cv.rect("lvtn", 0, n_bot - e, g1 + gl + e, n_top + e)
        self.cv.rect("lvtn", g4 - gl - e, n_bot - e, W, n_top + e)
        self.npc_band()

    def tap(self):
        tp = self.t["tap"]
        self.cv.width = snap(tp["width_sites"] * self.t["row"]["site_width"])
        W, H = self.cv.width, self.H
        m = tp["tap_x_margin"]
        x = snap(W / 2)
        for side, key in (("n", "ptap"), ("p", "ntap")):
            y0, y1 = tp[key]
            self.cv.rect("tap", m, y0, W - m, y1)
            self.contacts_on(x, y0, y1, side)
        hc = self.half_con
        self.cv.rect("li1", x - hc, 0, x + hc, self.straps[(x, "n")][1])
        self.cv.rect("li1", x - hc, self.straps[(x, "p")][0], x + hc, H)
        self.frame(implants="tap")

    def contacts_on(self, x, y0, y1, side):
        saved = self.dv
        self.dv = dict(saved, **({"n_bot": y0, "n_top": y1} if side == "n" else {"p_bot": y0, "p_top": y1}))
        try:
            self.contacts(x, side)
        finally:
            self.dv = saved

    def fill(self):
        self.cv.width = snap(int(self.cell.params["sites"]) * self.t["row"]["site_width"])
        self.frame(implants="fill")

    def build(self) -> Canvas:
        kind = self.cell.kind
        gen = self.cell.params.get("generator")
        if gen:   # "module:function" in latchshift, called with this Builder (cells drawn outside this file)
            import importlib
            mod, _, fn = gen.partition(":")
            try:
                func = getattr(importlib.import_module(f"latchshift.{mod}"), fn)
            except (ImportError, AttributeError):
                raise LatchshiftError(f"{self.cell.folder / 'cell.toml'}: generator '{gen}' not found")
            func(self)
            return self.cv
        if kind == "inv":
            self.inverter()
        elif kind == "buf":
            self.buffer()
        elif kind in ("tiehi", "tielo"):
            self.tie(kind == "tiehi")
        elif kind in ("nand2", "nor2"):
            self.gate2("n" if kind == "nand2" else "p")
        elif kind == "cfglatch":
            self.cfglatch()
        elif kind == "tap":
            self.tap()
        elif kind == "fill":
            self.fill()
        return self.cv


def canvas(cell: Cell) -> Canvas:
    """The cell's production layout: route = "lclayout" cells are rebuilt from their committed lclayout
    result (cells/<cell>/<cell>.lclayout.json); every other cell is drawn here."""
    route = cell.params.get("route", "gdstk")
    if route == "lclayout":
        from . import lclayout_route
        return lclayout_route.canvas(cell.name)
    if route != "gdstk":
        raise LatchshiftError(f"{cell.folder / 'cell.toml'}: route '{route}' is not gdstk or lclayout")
    return Builder(cell).build()


def write_gds(cell: Cell, path) -> Canvas:
    cv = canvas(cell)
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(cv.to_gds())
    tmp = f"{path}.tmp{os.getpid()}"
    lib.write_gds(tmp)
    os.replace(tmp, path)
    return cv
