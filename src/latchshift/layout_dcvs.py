"""gdstk generator of the master-slave differential LCFF lsc_lcff_dcvs on the row template.

A wide, uncongested layout on the SeqBuilder column placer: every column is set apart by COL_GAP, so each
gate pad and each contact strap owns its x for its li1 / met1 drop. Left to right:
clock inverter (CLK -> CKB) | master (clocked inverters D -> MB and M -> MB, fingered PMOS) with the
inverter MB -> M | write stacks (N10 CLK foot x3, N8 M x2, N9 MB x2, all NMOS) | slave cross-coupled
pair (S / SB, VDDH) | output inverter SB -> Q (VDDH).
Long nets run on horizontal met2 tracks (CKB, MB, M / SB, CLK), local joins on li1 (S, SB, D by a poly
bar), A1 and F on met1.
"""
from __future__ import annotations

from .layout import Builder, snap
from .layout_seq import C, G, SeqBuilder, _m2_h, _pad, _via

COL_GAP = 0.20      # extra space before every column after the first: contact to gate centre 0.44


def _via12(b: SeqBuilder, x: float, y: float):
    """via1 alone at (x, y) (met1 below already there): its met1 and met2 pads."""
    r = b.r
    v = r["via"] / 2
    b.cv.rect("via", x - v, y - v, x + v, y + v)
    a = v + r["m1_via_enc"]
    c = v + r["m1_via_enc_1dir"]
    b.cv.rect("met1", x - a, y - c, x + a, y + c)
    b.cv.rect("met2", x - v - r["m2_via_enc"], y - c, x + v + r["m2_via_enc"], y + c)


def lcff_dcvs(b0: Builder):
    b = SeqBuilder(b0.cell)
    b0.cv = b.cv
    dv, r, w = b.dv, b.r, b.t["wells"]
    sub = b0.cell.netlist()
    dev = {d.name: d for d in sub.devices}
    wn = lambda n: dev[n].w
    lo, hi = dv["pc_low"], dv["pc_high"]
    g = COL_GAP
    wq = snap(dev["XMN0"].w)               # the master's and the slave's finger width (0.42)
    cols = [
        # clock inverter
        C("VSS", "VDDL", wn=wn("XMN0"), wp=wn("XMP0"), name="k0"), G("CLK", "CLK", gap=g, name="gk"),
        C("CKB", "CKB", gap=g, name="k1"),
        # master: NMOS MB-CKB-A2-D-VSS-M-A4-CLK-MB under PMOS MB-CLK-A1-D-VDDL-D-A1-CLK-MB
        C("MB", "MB", wn=wn("XMN2"), wp=wq, gap=g, name="mL"), G("CKB", "CLK", gap=g, name="ga"),
        C("~", "A1", gap=g, name="a1l"), G("D", "D", gap=g, name="gb"),
        C("VSS", "VDDL", gap=g, name="ms"), G("M", "D", gap=g, name="gc"),
        C("~", "A1", gap=g, name="a1r"), G("CLK", "CLK", gap=g, name="gd"),
        C("MB", "MB", gap=g, name="mR"),
        # feedback PMOS MP5 (CKB), MP4 (M); then the inverter MB -> M (NMOS one finger, PMOS two)
        G(None, "CKB", gap=g, name="ge"), C(None, "~", gap=g, name="a3"), G(None, "M", gap=g, name="gf"),
        C("VSS", "VDDL", wn=wn("XMN3"), gap=g, name="i0"), G("MB", "MB", gap=g, name="gg"),
        C("M", "M", gap=g, name="im"), G(None, "MB", gap=g, name="gh"), C(None, "VDDL", gap=g, name="i2"),
        # write stacks: VSS-CLK-F-CLK-VSS-CLK-F-M-SB-M-F-MB-S-MB-F
        C("VSS", None, wn=wn("XMN10") / 3, gap=g, name="w0"), G("CLK", None, gap=g, name="gw1"),
        C("F", None, gap=g, name="w1"), G("CLK", None, gap=g, name="gw2"), C("VSS", None, gap=g, name="w2"),
        G("CLK", None, gap=g, name="gw3"), C("F", None, gap=g, name="w3"), G("M", None, gap=g, name="gw4"),
        C("SB", None, gap=g, name="w4"), G("M", None, gap=g, name="gw5"), C("F", None, gap=g, name="w5"),
        G("MB", None, gap=g, name="gw6"), C("S", None, gap=g, name="w6"), G("MB", None, gap=g, name="gw7"),
        C("F", None, gap=g, name="w7"),
        # slave cross-coupled pair
        C("S", "S", wn=wn("XMN6"), wp=wn("XMP6"), gap=g, name="s0"), G("SB", "SB", gap=g, name="gs1"),
        C("VSS", "VDDH", gap=g, name="s1"), G("S", "S", gap=g, name="gs2"), C("SB", "SB", gap=g, name="s2"),
        # output inverter, two fingers
        C("VSS", "VDDH", wn=wn("XMN11") / 2, wp=wn("XMP11") / 2, gap=g, name="o0"),
        G("SB", "SB", gap=g, name="go1"), C("Q", "Q", gap=g, name="o1"), G("SB", "SB", gap=g, name="go2"),
        C("VSS", "VDDH", gap=g, name="o2"),
    ]
    right = b.place(cols)
    b.set_width(right)
    b.frame()
    b.draw_devices()
    b.supplies()
    b.npc_band()
    X = lambda n: b.named[n].x
    I = b.col_index
    hc = b.hc
    gl = dv["gate_length"] / 2
    py = hc + r["licon_poly_enc_1dir"]
    ext = r["gate_ext"]
    # met2 tracks: T1 below pc_low, T2 at pc_low, T3, T4 above, one via-pad pitch apart
    vpad = r["via"] / 2 + r["m1_via_enc_1dir"]
    pitch = snap(vpad + r["m1_space"] + 0.07)
    T2 = lo
    T1, T3, T4 = snap(T2 - pitch), snap(T2 + pitch), snap(T2 + 2 * pitch)

    def full(n):                    # li1 strap from the NMOS contacts to the PMOS contacts
        i = I(n)
        b.li_v(X(n), b.strap(i, "n")[0], b.strap(i, "p")[1])

    def up_to(n, y):                # li1 from an NMOS strap up to y (+ mcon room)
        i = I(n)
        b.li_v(X(n), b.strap(i, "n")[0], y + r["mcon"] / 2)

    def drop(x, y_pad, y_track):    # pad mcon, met1 to the track, via1 there
        b.mcon(x, y_pad, horizontal=False)
        b.m1_v(x, y_pad, y_track, w=2 * (r["via"] / 2 + r["m1_via_enc"]))   # as wide as the via pad: no notch
        _via12(b, x, y_track)

    def poly_down(n, y):            # a PMOS-only gate's poly down to a bar at y
        i = I(n)
        b.cv.rect("poly", X(n) - gl, y - py, X(n) + gl, b.ranges[(i, "p")][0] - ext)

    def poly_up(n, y):              # an NMOS-only gate's poly up to a bar at y
        i = I(n)
        b.cv.rect("poly", X(n) - gl, b.ranges[(i, "n")][1] + ext, X(n) + gl, y + py)

    for n in ("k1", "mL", "mR", "im", "s0", "s2", "o1"):
        full(n)
    # ----- CLK: pin pad on the clock inverter's gate; master gates ga (PMOS part) and gd; write foot bar
    pclk = b.pad(X("gk"), hi, I("gk"), "p")
    b.pin("CLK", pclk)
    b.pad(X("ga"), hi, I("ga"), "p")
    b.pad(X("gd"), hi, I("gd"), "p")
    for n in ("gw1", "gw3"):
        poly_up(n, lo)
    _pad(b, X("gw2"), lo, [(X("gw1") - gl, X("gw3") + gl)])
    b.cv.rect("poly", X("gw2") - gl, b.ranges[(I("gw2"), "n")][1], X("gw2") + gl, lo)
    for n in ("gk", "ga", "gd"):
        drop(X(n), hi, T4)
    drop(X("gw2"), lo, T4)
    _m2_h(b, X("gk"), X("gw2"), T4)
    # ----- CKB: k1 strap, ga (NMOS part, pc_low), ge (PMOS-only, pc_high): T1
    b.pad(X("ga"), lo, I("ga"), "n")
    b.pad(X("ge"), hi, I("ge"), "p")
    _via(b, X("k1"), T1)
    drop(X("ga"), lo, T1)
    drop(X("ge"), hi, T1)
    _m2_h(b, X("k1"), X("ge"), T1)
    # ----- D: pin pad over the master's supply column, poly bar at pc_high to gb and gc's PMOS part
    poly_down("gc", hi)
    pd = _pad(b, X("ms"), hi, [(X("gb") - gl, X("gc") + gl)])
    b.pin("D", pd)
    # ----- A1: the two PMOS A1 contacts on met1 below the VDDL pads
    ya = b.p_channel_y()
    for n in ("a1l", "a1r"):
        s = b.strap(I(n), "p")
        b.li_v(X(n), ya - r["mcon"] / 2, s[1])
        b.mcon(X(n), ya)
    b.m1_h(X("a1l"), X("a1r"), ya)
    # ----- MB: mL, mR straps; gg / gh bar at pc_high; write gw6 / gw7 bar at pc_low: T2 (= pc_low)
    poly_down("gh", hi)
    _pad(b, X("gg"), hi, [(X("gg") - gl, X("gh") + gl)])
    poly_up("gw7", lo)
    _pad(b, X("gw6"), lo, [(X("gw6") - gl, X("gw7") + gl)])
    b.cv.rect("poly", X("gw6") - gl, b.ranges[(I("gw6"), "n")][1], X("gw6") + gl, lo)
    _via(b, X("mL"), T2)
    _via(b, X("mR"), T2)
    drop(X("gg"), hi, T2)
    _via(b, X("gw6"), T2)
    _m2_h(b, X("mL"), X("gw6"), T2)
    # ----- M: im strap; gc (NMOS part, pc_low); gf (PMOS-only, pc_high); write gw4 / gw5 bar: T3
    b.pad(X("gc"), lo, I("gc"), "n")
    b.pad(X("gf"), hi, I("gf"), "p")
    poly_up("gw5", lo)
    _pad(b, X("gw4"), lo, [(X("gw4") - gl, X("gw5") + gl)])
    b.cv.rect("poly", X("gw4") - gl, b.ranges[(I("gw4"), "n")][1], X("gw4") + gl, lo)
    drop(X("gc"), lo, T3)
    drop(X("gf"), hi, T3)
    _via(b, X("im"), T3)
    drop(X("gw4"), lo, T3)
    _m2_h(b, X("gc"), X("gw4"), T3)
    # ----- F: the four F contacts on met1 along the NMOS straps
    yf = snap(sum(b.strap(I("w1"), "n")) / 2)
    for n in ("w1", "w3", "w5", "w7"):
        b.mcon(X(n), yf)
    b.m1_h(X("w1"), X("w7"), yf)
    # ----- slave cross-coupling: SB pad (pc_low) and S pad (pc_high) over the slave's supply column
    _pad(b, X("s1"), lo, [(X("gs1") - gl, X("s1"))])
    _pad(b, X("s1"), hi, [(X("s1"), X("gs2") + gl)])
    # S: write drain w6 up to pc_high, li1 along pc_high through s0 to the S pad
    up_to("w6", hi)
    b.li_h(X("w6"), X("s1"), hi)
    # SB: pad -> s2 -> the output inverter's gate pad on li1 at pc_low; write drain w4 on met2 T3
    _pad(b, X("go1"), lo, [(X("go1") - gl, X("go2") + gl)])
    b.li_h(X("s1"), X("go1"), lo)
    up_to("w4", T3)
    _via(b, X("w4"), T3)
    _via(b, X("s2"), T3)
    _m2_h(b, X("w4"), X("s2"), T3)
    # ----- Q
    i = I("o1")
    b.pin("Q", (X("o1") - hc, b.strap(i, "n")[0], X("o1") + hc, b.strap(i, "p")[1]))
    # ----- lvtn over the VDDL-gated NMOS (everything left of the slave)
    b.lvtn(0, snap((X("w7") + X("s0")) / 2), w["implant_inset"])
