"""The logic tile `tile`: the logic element's logic (LUT4, pulse generator, CPN flip-flop, output mux),
connection boxes, a disjoint switch box, output switches and the 8 x 8 configuration array, placed and
routed by OpenROAD so that tiles abut into a fabric (latchshift.macro builds the 2x2 macro).

    python -m latchshift.tile run       # netlist, OpenROAD, Magic / KLayout DRC, extraction, LVS into build/tile/

Ports (the bit meanings are bitstream.TILE_FIELDS; the README's tile section states them):

- routing tracks W0..W3, E0..E3 (met3 pins on the west / east edges, track k at the same height on
  both), S0..S3, N0..N3 (met2 pins on the south / north edges, track k at the same x on both);
- CLK, A0..A2, BL0..BL7, WE0, WE1 enter on the south edge and leave re-driven by a VDDL buffer on the
  north edge at the same x (CLK_O, A0_O .. BL7_O; WE0_O = WE1, WE1_O = 0 from a tie cell): the tile's
  own write enable is WE0, so a column's bottom tile is written with WE0 and the one above with WE1;
- supplies VDDH, VDDL, VSS: the met1 followpins (VDDH, VSS) and met2 VDDL rails run to the west and east
  edges, the met4 straps to the south and north edges, so abutted tiles join their supplies.

Function: the configuration array (latchshift.cfgarray's instances: frame A latches BL0..BL7 while
WE0 = 1); LUT input Ii = track[cb_sel_i] with tracks 0..3 = W0..W3, 4..7 = S0..S3 (two lsc_cbmux4l and an
two lsc_swpass per input, all with regular NMOS as their selects are the latches' VDDH levels); y = lut_init[{I3,I2,I1,I0}]; q = y at each rising CLK (lsc_pgen + lsc_lcff_cpn +
lsc_buf_2, as in latchshift.le); O = reg_out ? q : y (two lsc_swpass); bit 53+k closes an lsc_swpass
between O and E<k>; bit 29+6i+p closes an lsc_swpass between the pair p of (Wi, Ei, Si, Ni):
p = 0 W-E, 1 W-N, 2 W-S, 3 E-N, 4 E-S, 5 N-S.
"""
from __future__ import annotations

import math
import sys
from pathlib import Path

from . import bitstream, cells, cfgarray, le, lef, lut
from .config import BUILD, LatchshiftError, template

TOP = "tile"
WORK = BUILD / "tile"
SWITCH = "lsc_swpass"
CBMUX = "lsc_cbmux4l"
FEED = "lsc_bufl_2"
TIE = "lsc_tielo"
SIDES = "WESN"
TRACKS = 4
LUTS = 1                # LUT4s per tile (the logic element's)
PAIRS = [("W", "E"), ("W", "N"), ("W", "S"), ("E", "N"), ("E", "S"), ("N", "S")]
FEED_IN = ["CLK", "A0", "A1", "A2"] + [f"BL{c}" for c in range(bitstream.COLS)]
SOUTH_IN = FEED_IN + ["WE0", "WE1"]
NORTH_OUT = [f"{p}_O" for p in SOUTH_IN]
TRACK_PINS = [f"{s}{k}" for s in SIDES for k in range(TRACKS)]


def say(msg: str) -> None:
    print(f"[tile] {msg}", flush=True)


def settings() -> dict:
    return template()["tile"]


def field_bit(name: str, k: int = 0) -> int:
    start, width = bitstream.TILE_FIELDS[name]
    if not 0 <= k < width:
        raise LatchshiftError(f"tile: bit {k} outside field {name} ({width} bits)")
    return start + k


def cb_tracks() -> list[str]:
    """The connection box's 8 tracks in cb_sel order."""
    return [f"W{k}" for k in range(TRACKS)] + [f"S{k}" for k in range(TRACKS)]


# ----- netlist -------------------------------------------------------------------------------------
def instances() -> list[tuple[str, str, dict]]:
    q = lambda k: f"cfg{k}"
    qn = lambda k: f"cfgn{k}"
    out = []
    # configuration array: frame r, column c is bit 8r + c
    amap = {f"A{i}": f"A{i}" for i in range(3)} | {"WE": "WE0"} | {f"BL{c}": f"BL{c}" for c in range(bitstream.COLS)}
    for r in range(bitstream.ROWS):
        for c in range(bitstream.COLS):
            amap[f"Q_{r}_{c}"] = q(r * bitstream.COLS + c)
            amap[f"qn_{r}_{c}"] = qn(r * bitstream.COLS + c)
    for cell, name, conns in cfgarray.instances():
        out.append((cell, f"cf_{name}", {p: amap.get(n, f"cf_{n}") for p, n in conns.items()}))
    # the logic element without its own latches
    lmap = {f"M{k}": q(k) for k in range(lut.NBITS)} | {"rsel": q(le.RBIT), "rseln": qn(le.RBIT)}
    lmap |= {f"I{i}": f"lutin{i}" for i in range(4)} | {"CLK": "CLK", "O": "lo"}
    for cell, name, conns in le.instances():
        if cell == le.LATCH:
            continue
        out.append((cell, f"le_{name}", {p: lmap.get(n, f"le_{n}") for p, n in conns.items()}))
    # connection boxes: Ii = track[cb_sel_i]
    tr = cb_tracks()
    for i in range(4):
        b = [field_bit("cb_sel", 3 * i + j) for j in range(3)]
        for half, name in ((0, "lo"), (1, "hi")):
            conns = {f"D{j}": tr[4 * half + j] for j in range(4)}
            conns |= {"S0": q(b[0]), "S0N": qn(b[0]), "S1": q(b[1]), "S1N": qn(b[1]), "Z": f"cb{i}{name}"}
            out.append((CBMUX, f"cb{i}_{name}", conns))
        # the last level: two switches (regular NMOS: their gates see the latches' VDDH levels)
        out.append((SWITCH, f"cb{i}_m0", {"A": f"cb{i}lo", "B": f"lutin{i}", "EN": qn(b[2]), "ENB": q(b[2])}))
        out.append((SWITCH, f"cb{i}_m1", {"A": f"cb{i}hi", "B": f"lutin{i}", "EN": q(b[2]), "ENB": qn(b[2])}))
    # switch box and output switches
    for i in range(TRACKS):
        for p, (s1, s2) in enumerate(PAIRS):
            k = field_bit("sb", 6 * i + p)
            out.append((SWITCH, f"sb{i}_{s1}{s2}", {"A": f"{s1}{i}", "B": f"{s2}{i}", "EN": q(k), "ENB": qn(k)}))
    for k in range(bitstream.TILE_FIELDS["obuf"][1]):
        b = field_bit("obuf", k)
        out.append((SWITCH, f"ob{k}", {"A": "lo", "B": f"E{k}", "EN": q(b), "ENB": qn(b)}))
    # feed-throughs to the north edge
    for p in FEED_IN:
        out.append((FEED, f"ft_{p}", {"A": p, "Y": f"{p}_O"}))
    out.append((FEED, "ft_WE", {"A": "WE1", "Y": "WE0_O"}))
    out.append((TIE, "ft_tie", {"LO": "WE1_O"}))
    return out


# ----- floorplan and pins ----------------------------------------------------------------------------
def _grid(v: float, offset: float, pitch: float) -> float:
    return round(offset + round((v - offset) / pitch) * pitch, 4)


def floorplan(insts: list | None = None) -> dict:
    """Die and core (um) from the cells' area and the template's utilization: an even number of rows (the
    bottom row unflipped, the top one flipped: VSS rails on both core edges, and whole row pairs for
    flow/rows.tcl to interleave) chosen for width / height = aspect, then the core as many whole sites
    wide as the area needs, its corner on the die's site / row grid at least core_margin in."""
    t, s = template(), settings()
    insts = insts or instances()
    macros = lef.parse(lef.library_lef())
    area = sum(macros[c].size[0] * macros[c].size[1] for c, _, _ in insts)
    sw, rh = t["row"]["site_width"], t["row"]["height"]
    core = area * 100.0 / s["utilization"]
    rows = max(2, 2 * round(math.sqrt(core / s["aspect"]) / rh / 2))
    sites = math.ceil(round(core / (rows * rh) / sw, 6))
    # the core starts on the row and site grid of the die (OpenROAD snaps rows to it)
    mx = math.ceil(round(s["core_margin"] / sw, 6)) * sw
    my = math.ceil(round(s["core_margin"] / rh, 6)) * rh
    cw, ch = sites * sw, rows * rh
    w, h = round(cw + 2 * mx, 4), round(ch + 2 * my, 4)
    return {"die": [0, 0, w, h], "core": [round(mx, 4), round(my, 4), round(mx + cw, 4), round(my + ch, 4)],
            "rows": rows, "sites": sites}


def pins(fp: dict) -> list[dict]:
    """Fixed pin positions: W / E tracks on met3 at the same heights, S / N pins on met2 at the same
    x (each south input beside its north output's x, tracks first), all on the template's tracks."""
    t, s = template(), settings()
    w, h = fp["die"][2], fp["die"][3]
    x0, y0, x1, y1 = fp["core"]
    L = s["pin_length"]
    hl, vl = s["edge_layer_hor"], s["edge_layer_ver"]
    ht, vt = t["tracks"][hl], t["tracks"][vl]
    hw, vw = s["pin_width_hor"], s["pin_width_ver"]
    out = []
    for k in range(TRACKS):
        y = _grid(y0 + (k + 1) * (y1 - y0) / (TRACKS + 1), ht["y_offset"], ht["y_pitch"])
        out.append({"name": f"W{k}", "layer": hl, "x": L / 2, "y": y, "w": L, "h": hw})
        out.append({"name": f"E{k}", "layer": hl, "x": round(w - L / 2, 4), "y": y, "w": L, "h": hw})
    south = [f"S{k}" for k in range(TRACKS)] + SOUTH_IN
    north = [f"N{k}" for k in range(TRACKS)] + NORTH_OUT
    n = len(south)
    for j, (sp, np_) in enumerate(zip(south, north)):
        x = _grid(x0 + (j + 1) * (x1 - x0) / (n + 1), vt["x_offset"], vt["x_pitch"])
        out.append({"name": sp, "layer": vl, "x": x, "y": L / 2, "w": vw, "h": L})
        out.append({"name": np_, "layer": vl, "x": x, "y": round(h - L / 2, 4), "w": vw, "h": L})
    xs = sorted(p["x"] for p in out if p["name"] in south)
    if len(set(xs)) != len(xs):
        raise LatchshiftError("tile: the core is too narrow for the south / north pins on their track grid")
    return out


def design() -> dict:
    insts = instances()
    fp = floorplan(insts)
    s = settings()
    src = Path(__file__).parent
    return {"top": TOP, "instances": insts, "inputs": SOUTH_IN, "outputs": NORTH_OUT, "inouts": TRACK_PINS,
            "settings": s, "title": "logic tile (logic element, connection and switch boxes, configuration "
                                    "array), written by latchshift.tile",
            "sources": [src / "tile.py", src / "le.py", src / "cfgarray.py", src / "bitstream.py"],
            "floorplan": {"die": fp["die"], "core": fp["core"]}, "pins": pins(fp),
            "boundary_pdn": True,
            # checked alone (DRC, LVS) and again as four abutted copies in the 2x2 macro (latchshift.macro);
            # no simulation reads the tile's parasitics, so its extraction is for LVS only
            "pex": False}


def ensure_built(out: Path | None = None) -> dict:
    return lut.ensure_built(Path(out) if out else WORK, design())


def main(argv: list[str]) -> int:
    try:
        if argv == ["run"]:
            res = ensure_built()
            say(f"{'ok' if res['ok'] else 'FAILED'}: die {res['facts']['die_um']} um, "
                f"{res['facts']['instances']} instances, router violations {res['router_violations']}, Magic DRC "
                f"{res['drc_magic']['count']}, KLayout DRC {res['drc_klayout']['count']}, LVS {res['lvs']['verdict']}")
            return 0 if res["ok"] else 1
        print("usage: python -m latchshift.tile run", file=sys.stderr)
        return 2
    except LatchshiftError as e:
        print(f"latchshift: error: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
