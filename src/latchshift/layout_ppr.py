"""gdstk generator of the pulse-precharged level-converting flip-flop lsc_lcff_ppr on the row template.

Left to right: I1 (D -> DB, VDDL) | the precharge N1 (two fingers, CKPB) sharing its VDDH column with the
keeper PMOS P1 (gate XB) and P8 (gate X, L long) above | the evaluation stack N3 - N2 - X - N2 - N3 |
the keeper NMOS N8 (six fingers, gate X) | the Q pull-down N5 - N4 (four fingers each) with the four P2
fingers (gate X) above | the output keeper I6 / I7 (Q, QB). X reaches every gate it drives (P8, N8, P2) by
one poly net: a run below the PMOS row joins P8's gate, N8's gates and P2's gates; two poly contacts tie
it to the X diffusion (N1 and N2 drains, P1 drain). Long nets: D on met1 (poly-contact row low), CKP on
met2 (low row, a jog to the high row on the left), DB on met1 over the PMOS row then met2 (high row).
"""
from __future__ import annotations

from .config import LatchshiftError
from .layout import Builder, snap
from .layout_seq import SeqBuilder, _contact, _gate, _pad, _via, _m2_h, _m2_v


def lcff_ppr(b0: Builder):
    b = SeqBuilder(b0.cell)
    b0.cv = b.cv
    dv, r, t = b.dv, b.r, b.t
    sub = b0.cell.netlist()
    dev = {d.name: d for d in sub.devices}
    L = lambda n: dev[n].l
    hc, cg = b.hc, b.cg
    e = b.con_to_diff_edge
    brk = snap(2 * e + r["diff_space"])
    gp = dv["gate_pitch"]
    lo, hi = dv["pc_low"], dv["pc_high"]
    ph = b.pad_half()
    py = hc + r["licon_poly_enc_1dir"]
    ext = r["gate_ext"]
    lis = r["li_space"]
    # clearance of a poly-contact pad centre from an li1 strap crossing the poly-contact rows
    pad_off = snap(2 * hc + lis)
    # extra gate-to-contact offset that lets a pad sit pad_off beside a strap between two gates
    gl = dv["gate_length"]
    cgw = max(cg, snap(r["poly_space"] + pad_off + ph - 2 * cg - gl))
    n0, n1 = b.rows()["n"]
    p0, p1 = b.rows()["p"]

    def nr(w):
        return (n0, snap(n0 + w))

    def pr(w):
        return (snap(p1 - w), p1)

    W = lambda n: dev[n].w
    nmax = snap(n1 - n0)
    # ----- x positions
    i0 = dv["first_contact_x"]
    gI = snap(i0 + cg + L("XMN0") / 2)
    i1 = snap(gI + L("XMN0") / 2 + cg)
    a1 = snap(i1 + brk + 2 * cg + L("XMP1"))          # shared VDDH column of N1 and P1 / P8
    xP1x = snap(a1 - 2 * cg - L("XMP1"))               # P1's X drain
    gP1 = snap(a1 - cg - L("XMP1") / 2)
    gN1a = snap(a1 - cg - L("XMN1") / 2)
    a0 = snap(gN1a - L("XMN1") / 2 - cg)
    gN1b = snap(a1 + cg + L("XMN1") / 2)
    a2 = snap(gN1b + L("XMN1") / 2 + cg)
    gP8 = snap(a1 + cg + L("XMP8") / 2)
    xP8 = snap(a1 + 2 * cg + L("XMP8"))                 # P8's XB drain
    b0c = snap(a2 + brk)                               # stack: VSS | CKP | S1 | D | X | D | S1 | CKP | VSS
    gk0 = snap(b0c + cg + 0.075)
    b1 = snap(gk0 + 0.075 + cg)
    gd0 = snap(b1 + cgw + 0.075)
    b2 = snap(gd0 + 0.075 + cg)
    gd1 = snap(b2 + cg + 0.075)
    b3 = snap(gd1 + 0.075 + cgw)
    gk1 = snap(b3 + cg + 0.075)
    b4 = snap(gk1 + 0.075 + cg)
    fw = min(nmax, W("XMN2") / 2)                              # N8 fingers have the stack's finger width
    nk = round(W("XMN8") / fw)
    if nk < 2 or nk % 2 or abs(nk * fw - W("XMN8")) > 1e-6:
        raise LatchshiftError(f"{b0.cell.cdl_path}: XMN8 W={W('XMN8')} is no even number of {fw} um fingers")
    gx = [snap(b4 + cg + 0.075 + k * gp) for k in range(nk)]    # N8 gates (X)
    cx = [snap(b4 + (k + 1) * gp) for k in range(nk)]           # XB, VSS, XB, VSS, ...
    d = [cx[-1]]                                               # Q stack columns
    gq = []
    for k in range(8):
        kind = ["ck", "db", "db", "ck", "ck", "db", "db", "ck"][k]
        # gate offsets: supply / Q column to gate cg, S2 column to gate cgw
        left = cgw if k in (1, 3, 5, 7) else cg
        g = snap(d[-1] + left + 0.075)
        right = cgw if k in (0, 2, 4, 6) else cg
        gq.append((g, kind))
        d.append(snap(g + 0.075 + right))
    # d: VSS, S2, Q, S2, VSS, S2, Q, S2, VSS
    k0 = snap(d[-1] + brk)
    gk6 = snap(k0 + cg + L("XMN6") / 2)
    k1 = snap(gk6 + L("XMN6") / 2 + cg)
    lk7 = max(L("XMN7"), L("XMP7"))
    gk7 = snap(k1 + cgw + lk7 / 2)                     # room for Q's pad beside QB's strap
    k2 = snap(gk7 + lk7 / 2 + cg)
    b.set_width(k2 + e)
    b.frame()
    b.npc_band()
    cv = b.cv

    def isl(side, xa, xb, yr):
        cv.rect("diff", xa - e, yr[0], xb + e, yr[1])

    # ----- diffusion
    wN0, wP0 = nr(W("XMN0")), pr(W("XMP0"))
    isl("n", i0, i1, wN0)
    isl("p", i0, i1, wP0)
    wN1 = nr(W("XMN1") / 2)
    isl("n", a0, a2, wN1)
    wP1 = pr(max(W("XMP1"), W("XMP8")))
    isl("p", xP1x, xP8, wP1)
    wS = nr(min(nmax, W("XMN2") / 2))
    isl("n", b0c, d[-1], wS)
    wP2 = pr(W("XMP2") / 4)
    isl("p", d[0], d[-1], wP2)
    wK = nr(W("XMN6")), pr(W("XMP6"))
    isl("n", k0, k2, wK[0])
    isl("p", k0, k2, wK[1])
    # ----- contacts
    con = [(i0, "n", wN0, "VSS"), (i0, "p", wP0, "VDDL"), (i1, "n", wN0, "DB"), (i1, "p", wP0, "DB"),
           (a0, "n", wN1, "X"), (a1, "n", wN1, "VDDH"), (a2, "n", wN1, "X"),
           (xP1x, "p", wP1, "X"), (a1, "p", wP1, "VDDH"), (xP8, "p", wP1, "XB"),
           (b0c, "n", wS, "VSS"), (b1, "n", wS, "S1"), (b2, "n", wS, "X"), (b3, "n", wS, "S1"),
           (b4, "n", wS, "VSS")]
    for k, x in enumerate(cx):
        con.append((x, "n", wS, "XB" if k % 2 == 0 else "VSS"))
    for k, x in enumerate(d):
        con.append((x, "n", wS, ["VSS", "S2", "Q", "S2"][k % 4]))
        if k % 2 == 0:
            con.append((x, "p", wP2, "VDDH" if k % 4 == 0 else "Q"))
    con += [(k0, "n", wK[0], "QB"), (k0, "p", wK[1], "QB"), (k1, "n", wK[0], "VSS"), (k1, "p", wK[1], "VDDH"),
            (k2, "n", wK[0], "Q"), (k2, "p", wK[1], "Q")]
    for x, side, yr, net in con:
        if (x, side) in b.straps:
            continue
        _contact(b, x, side, yr, net)
    S = lambda x, side: b.straps[(x, side)]
    # ----- gates
    _gate(b, gI, L("XMN0"), (wN0[0], wP0[1]))                         # I1: D
    _gate(b, gN1a, L("XMN1"), wN1, up=lo)                             # N1: CKPB
    _gate(b, gN1b, L("XMN1"), wN1, up=lo)
    _gate(b, gP1, L("XMP1"), wP1, down=hi)                            # P1: XB
    _gate(b, gP8, L("XMP8"), wP1)                                     # P8: X
    _gate(b, gk0, 0.15, wS, up=hi)                                    # N3: CKP (pad on the high row)
    _gate(b, gd0, 0.15, wS, up=lo)                                    # N2: D
    _gate(b, gd1, 0.15, wS, up=lo)
    _gate(b, gk1, 0.15, wS, up=lo)                                    # N3: CKP
    xbar_lo = snap(wP2[0] - r["poly_diff_space"] - 0.085)            # X poly run below the PMOS row
    xbar_hi = snap(wP2[0] - r["poly_diff_space"])
    xbar_hi = min(xbar_hi, snap(wP1[0] - ext))
    xbar_lo = snap(xbar_hi - 0.16)
    for g in gx:
        _gate(b, g, 0.15, wS, up=xbar_hi)                              # N8: X
    for g, kind in gq:
        _gate(b, g, 0.15, wS, up=lo if kind == "ck" else hi)           # N5: CKP, N4: DB
    for k in (1, 3, 5, 7):
        _gate(b, d[k], L("XMP2"), wP2, down=xbar_lo)                  # P2 fingers: X
    _gate(b, gk6, L("XMN6"), (wK[0][0], wK[1][1]))                    # I6: Q
    _gate(b, gk7, L("XMN7"), wK[0], up=wK[1][0] - ext)                # I7: QB
    _gate(b, gk7, L("XMP7"), wK[1])
    # X poly: P8's gate down to two pads (over a2 and over b2) and the run to N8 / P2
    yP8 = wP1[0] - ext
    for x in (a2, b2):
        cv.rect("poly", x - ph, hi, x + ph, yP8)
        _pad(b, x, hi, [])
    cv.rect("poly", b2 - ph, xbar_lo, d[7] + 0.075, xbar_hi)
    # a long P8 reaches over the run: the X poly between them filled (no poly.2 gap of one net)
    xa, xb = max(b2 - ph, gP8 - L("XMP8") / 2), min(d[7] + 0.075, gP8 + L("XMP8") / 2)
    if xb > xa and yP8 > xbar_hi:
        cv.rect("poly", xa, xbar_hi, xb, yP8)
    # a plain label (no pin) names the X net in the extraction: the bench watches the precharged node
    cv.labels.append(("li1.label", "X", a2, hi))
    # ----- local li: straps through the band
    b.li_v(i1, S(i1, "n")[0], S(i1, "p")[1])                           # DB
    for x in (a2, b2):                                                # X to its pads
        b.li_v(x, S(x, "n")[0], hi + hc + r["li_licon_enc_1dir"])
    for x in (d[2], d[6], k0, k2):                                    # Q, QB
        b.li_v(x, S(x, "n")[0], S(x, "p")[1])
    # MP1's X drain: li left in the PMOS row, down beside the band, right to N1's X column a0
    xj = snap(i1 + hc + lis + hc)
    yj = snap(sum(S(xP1x, "p")) / 2)
    b.li(xj - hc, S(xP1x, "p")[0], xP1x + hc, yj + b.li_hw)
    yn = snap(sum(S(a0, "n")) / 2)
    b.li_v(xj, yn, yj)
    b.li_h(xj, a0, yn)
    # N1's two X drains on met1 in the NMOS row; S1 and S2 likewise
    for xa, xb in ((a0, a2), (b1, b3), (d[1], d[7])):
        b.mcon(xa, yn)
        b.mcon(xb, yn)
        b.m1_h(xa, xb, yn)
    for k in (3, 5):
        b.mcon(d[k], yn)
    # ----- CKPB: poly run across the VDDH strap, pad pad_off left of it (the pin)
    xck = snap(a1 - pad_off)
    pk = _pad(b, xck, lo, [(xck, gN1b)])
    b.pin("CKPB", pk)
    # ----- XB: P1's pad beside the VDDH strap; li up, met1 to P8's drain, li on to N8's drains
    xxb = snap(a1 - pad_off)
    _pad(b, xxb, hi, [(xxb, gP1)])
    yxb = snap(xbar_hi - 0.06)
    b.li_v(xxb, hi, yxb + hc)
    b.mcon_on_li(xxb, yxb)
    b.li_v(xP8, yxb - hc, S(xP8, "p")[0])
    b.mcon_on_li(xP8, yxb)
    b.m1_h(xxb, xP8, yxb)
    b.li_h(xP8, cx[0], yxb)
    b.li_v(cx[0], S(cx[0], "n")[0], yxb + hc)
    yjb = snap(S(cx[1], "n")[1] + lis + r["li_width"] / 2)
    for x in cx[2::2]:
        b.li_v(x, S(x, "n")[0], yjb + r["li_width"] / 2)
    b.li_h(cx[0], cx[-2], yjb)
    # ----- D: pad over I1's supply column (the pin) with a poly run to I1's gate; the stack's pair of D
    # gates joined by a poly run under X's strap, pad pad_off left of it; met1 on the low row
    pD = _pad(b, i0, lo, [(i0, gI)])
    b.pin("D", pD)
    xd = snap(b2 - pad_off)
    _pad(b, xd, lo, [(xd, gd1)])
    b.mcon(i0, lo)
    b.mcon(xd, lo)
    b.m1_h(i0, xd, lo)
    # ----- CKP: left N3 pad on the high row (the pin), a met2 jog down to the low row, on to every N3 / N5
    xk0 = gk0
    pc = _pad(b, xk0, hi, [(xk0, gk0)])
    b.pin("CKP", pc)
    cks = [gk1] + [g for g, kind in gq if kind == "ck"]
    # join the pair around the middle VSS column of the Q stack
    pads = []
    for g in cks:
        pads.append(g)
    mid = (gq[3][0], gq[4][0])
    pads = [p for p in pads if p not in mid] + [d[4]]
    for x in pads:
        joins = [(mid[0], mid[1])] if x == d[4] else []
        _pad(b, x, lo, joins)
        _via(b, x, lo)
    _via(b, xk0, hi)
    _m2_h(b, xk0, gk1, hi)
    _m2_v(b, gk1, lo, hi)
    _m2_h(b, gk1, max(pads), lo)
    # ----- DB: I1's strap, met1 over the PMOS row to the Q stack, a via down to met2 on the high row; the
    # two N4 pairs joined by poly runs under the Q straps, pads pad_off left of them
    ydb = t["vddl"]["y"]
    b.mcon(i1, ydb)
    xdrop = snap(gq[0][0] - 0.075 - 0.14)
    b.m1_h(i1, xdrop + 0.07, ydb)
    b.m1_v(xdrop, ydb, hi)
    v = r["via"] / 2
    cv.rect("via", xdrop - v, hi - v, xdrop + v, hi + v)
    a = v + r["m1_via_enc"]
    c = v + r["m1_via_enc_1dir"]
    cv.rect("met1", xdrop - a, hi - c, xdrop + a, hi + c)
    cv.rect("met2", xdrop - v - r["m2_via_enc"], hi - c, xdrop + v + r["m2_via_enc"], hi + c)
    dbp = []
    for qk, (ga, gb) in ((2, (gq[1][0], gq[2][0])), (6, (gq[5][0], gq[6][0]))):
        x = snap(d[qk] - pad_off)
        _pad(b, x, hi, [(x, gb)])
        _via(b, x, hi)
        dbp.append(x)
    _m2_h(b, xdrop, dbp[-1], hi)
    # ----- Q: the Q straps on met1 over the PMOS row; the output keeper as in the CPN-LCFF
    yq = ydb
    for x in (d[2], d[6], k2):
        b.mcon(x, yq)
    b.m1_h(d[2], k2, yq)
    xk3 = snap(gk6 + L("XMN6") / 2 + r["poly_space"] + ph)
    _pad(b, xk3, lo, [(xk3, gk7)])
    b.li_h(k0, xk3, lo)
    xk1 = max(snap(k0 + pad_off), snap(gk7 - L("XMN7") / 2 - r["poly_space"] - ph))
    _pad(b, xk1, hi, [(gk6, xk1)])
    b.li_h(xk1, k2, hi)
    b.pin("Q", (k2 - hc, S(k2, "n")[0], k2 + hc, S(k2, "p")[1]))
    # ----- lvtn over every lvt NMOS (all but the output keeper)
    w = t["wells"]
    b.lvtn(0, snap(gk6 - L("XMN6") / 2 - r["lvtn_fet_space"]), w["implant_inset"])
