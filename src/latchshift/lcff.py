"""Schematic-level ngspice bench of the level-converting flip-flops (LCFF) against sky130_fd_sc_hd__dfxtp_1.

Every design sees the same setting: D and CLK come from ideal sources through our VDDL buffers
(lsc_bufl_1 for D, lsc_bufl_2 for CLK), Q drives 21 fF, the clock runs at 250 MHz, D carries a 16-cycle
pseudorandom sequence with activity 3/16 = 18.75 %. The pulsed designs (CPN, PPR) get their clock pulse
from one shared lsc_pgen per FANOUT flip-flops; the bench builds that group for real (the other flip-flops
of the group are the pulse generator's load), and the pulse generator and its clock buffer are charged to
each flip-flop as 1/FANOUT of their energy.

The netlists are the library cells' hand-written CDL (cells/<cell>/<cell>.cdl) or the kit's own netlist
of dfxtp_1, included from PDK_ROOT: schematic level, no wiring and no
junction parasitics (the CDL and the kit netlist give no AD/AS/PD/PS). Waveforms are written by ngspice
to a binary raw file and measured here with numpy.
"""
from __future__ import annotations

import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import cdl
from .config import BUILD, CELLS, LatchshiftError, model_lib, pdk_root, template
from .tools import render, run

PERIOD = 4e-9          # 250 MHz
FIRST_EDGE = 1e-9      # first rising clock edge (CLK source)
SLEW = 50e-12          # ideal source ramps into the buffers
CLOAD = "21f"          # Q load: FO14 of minimum inverters in the reference set-up
FANOUT = 8             # flip-flops sharing one pulse generator (and its clock buffer)
NBITS = 16             # measured cycles of the pseudorandom sequence
TOGGLES = 3            # 3 / 16 = 18.75 % activity
WARMUP = 2             # clock edges before the measured sequence
STEP = "5p"
TMAX = "25p"         # largest internal step (ngspice shortens it at every edge)
SWEEP_SETUP = [round(-0.90e-9 + i * 0.025e-9, 13) for i in range(81)]   # D edge before CLK edge: -900 .. +1100 ps
SWEEP_HOLD = [round(-0.30e-9 + i * 0.025e-9, 13) for i in range(77)]    # D edge after CLK edge: -300 .. +1600 ps
PUSHOUT = 1.10         # setup: clk-to-Q at most 10 % above its value with D settled long before
X_TOGGLE_FRAC = 0.10   # node X "toggles" if it dips more than 10 % of VDDH below VDDH


def cell_dir(name: str) -> Path:
    """A library cell's folder (cells/<name>)."""
    if not (CELLS / name / f"{name}.cdl").is_file():
        raise LatchshiftError(f"{name}: no CDL in {CELLS / name}")
    return CELLS / name


def kit_netlist() -> Path:
    return pdk_root() / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"


KIT_FF = "sky130_fd_sc_hd__dfxtp_1"


def kit_subckt(name: str) -> cdl.Subckt:
    """Ports and devices of a kit cell, read (not copied) from the kit netlist to count transistors."""
    text = kit_netlist().read_text().splitlines()
    sub = None
    for line in text:
        tok = line.split()
        if not tok:
            continue
        if tok[0].lower() == ".subckt" and tok[1] == name:
            sub = cdl.Subckt(name, tok[2:])
        elif sub is not None and tok[0].lower() == ".ends":
            return sub
        elif sub is not None and tok[0].upper().startswith("X"):
            kv = dict(t.split("=", 1) for t in tok if "=" in t)
            w = float(kv["w"].rstrip("u")) * 1e-6
            l = float(kv["l"].rstrip("u")) * 1e-6
            sub.devices.append(cdl.Device(tok[0], tok[1], tok[2], tok[3], tok[4], tok[5], w, l))
    raise LatchshiftError(f"{kit_netlist()}: no .subckt {name}")


def subckt_ports(path: Path, name: str) -> list[str]:
    """Ports of .subckt name in a netlist (CDL, kit netlist or Magic extraction)."""
    for line in Path(path).read_text().splitlines():
        tok = line.split()
        if len(tok) > 2 and tok[0].lower() == ".subckt" and tok[1] == name:
            return tok[2:]
    raise LatchshiftError(f"{path}: no .subckt {name}")


@dataclass
class Design:
    key: str
    cell: str
    title: str
    clock_pins: tuple      # pins driven by the clock (pulse generator outputs for pulsed designs)
    pulsed: bool
    x_node: str = ""       # internal node to watch (the level-shifting node), if any
    x_quiet: bool = False  # X must stay high while D is held high (conditional discharge)
    kit: bool = False
    netlist: Path | None = None   # override of the flip-flop netlist (damaged copies, extracted views)
    pgen_netlist: Path | None = None   # override of the pulse generator's netlist (extracted view)
    fanout: int = 0        # flip-flops per pulse generator, when not FANOUT (a design that loads it more)

    def path(self) -> Path:
        if self.netlist is not None:
            return Path(self.netlist).resolve()
        return kit_netlist() if self.kit else cell_dir(self.cell) / f"{self.cell}.cdl"

    def x_net(self) -> str:
        """The X node's net name in the flip-flop netlist: as named in the CDL, or in an extracted view
        (where it carries no label) the net of the pseudo-NMOS load: the drain of the PMOS gated by VSS."""
        if self.netlist is None or not self.x_node:
            return self.x_node
        names = set()
        for line in Path(self.netlist).read_text().splitlines():
            tok = line.split()
            if tok and tok[0].upper().startswith("X") and len(tok) > 5 and "pfet" in tok[5] and tok[2] == "VSS":
                names |= {tok[1], tok[3]} - {"VDDH"}
        if self.x_node in subckt_ports(self.netlist, self.cell) or not names:
            return self.x_node
        if len(names) != 1:
            raise LatchshiftError(f"{self.netlist}: cannot tell the X node (VSS-gated PMOS nets {sorted(names)})")
        return names.pop()

    def subckt(self) -> cdl.Subckt:
        if self.netlist is not None:   # a damaged copy or an extracted view (ours or the kit's): ports only
            return cdl.Subckt(self.cell, subckt_ports(self.netlist, self.cell))
        if self.kit:
            return kit_subckt(self.cell)
        return cdl.parse(self.path())


DESIGNS = {
    "cpn": Design("cpn", "lsc_lcff_cpn", "CPN-LCFF (clocked pseudo-NMOS, conditional discharge)", ("CKP",),
                  True, "X", x_quiet=True),
    # the PPR-LCFF loads the generator with CKP on six lvt fingers (N3, N5) and CKPB on the precharge
    # device: extracted, one generator brings its pulse to VDDL for 2 of them at ss, not for 4 (reports/lcff.md)
    "ppr": Design("ppr", "lsc_lcff_ppr", "PPR-LCFF (pulse precharged)", ("CKP", "CKPB"), True, "X", fanout=2),
    "dcvs": Design("dcvs", "lsc_lcff_dcvs", "DCVS-LCFF (master-slave, differential VDDH slave)", ("CLK",),
                   False),
    "dfxtp": Design("dfxtp", KIT_FF, "sky130_fd_sc_hd__dfxtp_1 on VDDH (kit, no level conversion)",
                    ("CLK",), False, kit=True),
}
PGEN = "lsc_pgen"
DBUF, CBUF = "lsc_bufl_1", "lsc_bufl_2"


# ----- raw file and waveform measurements ----------------------------------------------------------
def read_raw(path: Path) -> dict[str, np.ndarray]:
    """ngspice binary raw file (real data) -> {vector name (lower case): samples}."""
    data = path.read_bytes()
    head_end = data.find(b"Binary:\n")
    if head_end < 0:
        raise LatchshiftError(f"{path}: not a binary ngspice raw file")
    head = data[:head_end].decode(errors="replace").splitlines()
    nvars = npts = None
    names: list[str] = []
    in_vars = False
    for line in head:
        if line.startswith("No. Variables:"):
            nvars = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            npts = int(line.split(":")[1])
        elif line.startswith("Flags:") and "complex" in line:
            raise LatchshiftError(f"{path}: complex data not expected")
        elif line.startswith("Variables:"):
            in_vars = True
        elif in_vars and line.strip():
            tok = line.split()
            names.append(tok[1].lower())
    if nvars is None or npts is None or len(names) != nvars:
        raise LatchshiftError(f"{path}: cannot read the raw header")
    arr = np.frombuffer(data[head_end + len(b"Binary:\n"):], dtype="<f8")
    if arr.size < nvars * npts:
        npts = arr.size // nvars   # a run stopped early: keep the complete points
    arr = arr[: nvars * npts].reshape(npts, nvars)
    return {n: arr[:, i].copy() for i, n in enumerate(names)}


def crossings(t: np.ndarray, v: np.ndarray, level: float, rising: bool | None = None) -> np.ndarray:
    """Times where v crosses level (linear interpolation), optionally only rising or falling."""
    a, b = v[:-1] - level, v[1:] - level
    idx = np.nonzero((a < 0) & (b >= 0) if rising else (a > 0) & (b <= 0) if rising is False
                     else (a < 0) & (b >= 0) | (a > 0) & (b <= 0))[0]
    frac = a[idx] / (a[idx] - b[idx])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def first_cross(t, v, level, rising, t0, t1=math.inf) -> float | None:
    c = crossings(t, v, level, rising)
    c = c[(c >= t0) & (c <= t1)]
    return float(c[0]) if c.size else None


def value_at(t, v, when: float) -> float:
    return float(np.interp(when, t, v))


def integral(t, y, t0, t1) -> float:
    """Trapezoidal integral of y over [t0, t1] with the end points interpolated."""
    m = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[m], [t1]))
    yy = np.concatenate(([np.interp(t0, t, y)], y[m], [np.interp(t1, t, y)]))
    return float(np.sum((yy[1:] + yy[:-1]) * np.diff(tt)) / 2)


# ----- stimuli ---------------------------------------------------------------------------------------
def edge(k: int) -> float:
    """Time of the k-th rising edge of the ideal clock source."""
    return FIRST_EDGE + k * PERIOD


def pwl(level0: float, changes: list[tuple[float, float]], slew: float = SLEW) -> str:
    """A PWL string starting at level0, ramping to each (time, level) over slew."""
    pts = [f"0 {level0:.6g}"]
    prev = level0
    for when, level in sorted(changes):
        if level == prev:
            continue
        pts.append(f"{when:.6e} {prev:.6g}")
        pts.append(f"{when + slew:.6e} {level:.6g}")
        prev = level
    return " ".join(pts)


def clock_wave(vddl: float, n_edges: int, hold_high_from: int | None = None) -> str:
    ch = []
    for k in range(n_edges):
        ch.append((edge(k) - SLEW / 2, vddl))
        if hold_high_from is not None and k >= hold_high_from:
            break
        ch.append((edge(k) + PERIOD / 2 - SLEW / 2, 0.0))
    return pwl(0.0, ch)


def pseudorandom_bits(n: int = NBITS, toggles: int = TOGGLES, seed: int = 2009) -> tuple[int, list[int]]:
    """(bit before the sequence, n bits) from a 16-bit Fibonacci LFSR (x^16+x^14+x^13+x^11+1), the first
    window of n + 1 bits in its output with exactly `toggles` changes between consecutive bits."""
    state = seed & 0xFFFF or 1
    out = []
    while True:
        bit = ((state >> 0) ^ (state >> 2) ^ (state >> 3) ^ (state >> 5)) & 1
        state = (state >> 1) | (bit << 15)
        out.append(bit)
        if len(out) >= n + 1:
            w = out[-(n + 1):]
            if sum(a != b for a, b in zip(w, w[1:])) == toggles:
                return w[0], w[1:]


# ----- netlist assembly ------------------------------------------------------------------------------
@dataclass
class Deck:
    supplies: list = field(default_factory=list)
    sources: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    caps: list = field(default_factory=list)
    saves: list = field(default_factory=list)
    meters: dict = field(default_factory=dict)     # meter name -> volts


class Bench:
    """Builds one deck: groups of flip-flops, each group with its clock buffer (and pulse generator)."""

    def __init__(self, design: Design, corner: str, fanout: int = FANOUT):
        t = template()
        if corner not in t["corners"]:
            raise LatchshiftError(f"unknown corner '{corner}' (known: {', '.join(t['corners'])})")
        self.d, self.corner, self.cn = design, corner, t["corners"][corner]
        self.vddh, self.vddl = self.cn["vddh"], self.cn["vddl"]
        self.fanout = (design.fanout or fanout) if design.pulsed else 1
        self.deck = Deck()
        self.sub = design.subckt()
        self.deck.supplies += [("H", "vh", self.vddh), ("L", "vl", self.vddl)]   # unmetered helpers
        self.nff = 0

    def meter(self, name: str, volts: float) -> str:
        node = f"p_{name}"
        self.deck.supplies.append((name, node, volts))
        self.deck.meters[name] = volts
        self.deck.saves.append(f"i(v{name})")
        return node

    def ff_nets(self, d: str, clk: dict, q: str, vh: str, vl: str) -> list[str]:
        m = {"D": d, "Q": q, "VDDH": vh, "VPWR": vh, "VPB": vh, "VDDL": vl, "VSS": "0", "VGND": "0",
             "VNB": "0"}
        m.update(clk)
        missing = [p for p in self.sub.ports if p not in m]
        if missing:
            raise LatchshiftError(f"{self.d.cell}: bench does not know pins {missing}")
        return [m[p] for p in self.sub.ports]

    def group(self, tag: str, clk_wave: str, d_waves: list[str | None], metered: bool,
              save_nodes: bool = True) -> list[str]:
        """One clock buffer (+ pulse generator) and len(d_waves) flip-flops; a None D wave is a padding
        flip-flop of the group with D tied low. Returns the tags of the flip-flops that got a D wave."""
        dk = self.deck
        m = (lambda n, v: self.meter(f"{n}{tag}", v)) if metered else (lambda n, v: "vh" if v == self.vddh
                                                                       else "vl")
        lc = m("lc", self.vddl)
        dk.sources.append((f"ck{tag}", f"cin{tag}", clk_wave))
        dk.instances.append((f"cb{tag}", ["cin" + tag, "ck" + tag, "vh", lc, "0", "vh", "0"], CBUF))
        if self.d.pulsed:
            lp = m("lp", self.vddl)
            dk.instances.append((f"pg{tag}", self.pgen_nets(tag, lp), PGEN))
            clk = {"CKP": f"ckp{tag}", "CKPB": f"ckpb{tag}"}
            if save_nodes:
                dk.saves += [f"v(ckp{tag})"]
        else:
            clk = {"CLK": f"ck{tag}"}
        if save_nodes:
            dk.saves.append(f"v(ck{tag})")
        tags = []
        for i, wave in enumerate(d_waves):
            ft = f"{tag}_{i}"
            if wave is None:   # padding: D low, own supply (not metered), still 21 fF on Q
                dk.instances.append((f"ff{ft}", self.ff_nets("0", clk, f"q{ft}", "vh", "vl"), self.d.cell))
                dk.caps.append((f"q{ft}", f"q{ft}", CLOAD))
                continue
            first = metered and i == 0
            vh = self.meter(f"hf{ft}", self.vddh) if first else "vh"
            vl = self.meter(f"lf{ft}", self.vddl) if first else "vl"
            ld = self.meter(f"ld{ft}", self.vddl) if first else "vl"
            dk.sources.append((f"d{ft}", f"din{ft}", wave))
            dk.instances.append((f"db{ft}", [f"din{ft}", f"d{ft}", "vh", ld, "0", "vh", "0"], DBUF))
            dk.instances.append((f"ff{ft}", self.ff_nets(f"d{ft}", clk, f"q{ft}", vh, vl), self.d.cell))
            dk.caps.append((f"q{ft}", f"q{ft}", CLOAD))
            if save_nodes:
                dk.saves += [f"v(d{ft})", f"v(q{ft})"]
                if self.d.x_node:
                    dk.saves.append(f"v(xff{ft}.{self.d.x_net().lower()})")
            tags.append(ft)
        return tags

    def pin_cap_copy(self, tag: str, d_level: float):
        """The flip-flop alone, its clock pins on ideal sources (through their own meters)."""
        dk = self.deck
        clk = {}
        for pin in self.d.clock_pins:
            node = f"{pin.lower()}{tag}"
            inverted = pin.endswith("B")
            hi, lo = (0.0, self.vddl) if inverted else (self.vddl, 0.0)
            ch = []
            for k in range(3):
                ch += [(edge(k) - SLEW / 2, hi), (edge(k) + 1e-9, lo)]
            dk.sources.append((f"cap{pin.lower()}{tag}", node, pwl(lo, ch)))
            dk.saves.append(f"i(vcap{pin.lower()}{tag})")
            clk[pin] = node
        dk.sources.append((f"d{tag}", f"d{tag}", pwl(d_level, [])))
        dk.instances.append((f"ff{tag}", self.ff_nets(f"d{tag}", clk, f"q{tag}", "vh", "vl"), self.d.cell))
        dk.caps.append((f"q{tag}", f"q{tag}", CLOAD))

    def includes(self) -> list[str]:
        inc = [str(cell_dir(DBUF) / f"{DBUF}.cdl"), str(cell_dir(CBUF) / f"{CBUF}.cdl")]
        if self.d.pulsed:
            inc.append(str(self.pgen_path()))
        inc.append(str(self.d.path()))
        return inc

    def pgen_path(self) -> Path:
        return Path(self.d.pgen_netlist).resolve() if self.d.pgen_netlist else cell_dir(PGEN) / f"{PGEN}.cdl"

    def pgen_nets(self, tag: str, lp: str) -> list[str]:
        ports = subckt_ports(self.pgen_path(), PGEN)
        m = {"CLK": f"ck{tag}", "CKP": f"ckp{tag}", "CKPB": f"ckpb{tag}", "VDDH": "vh", "VPB": "vh",
             "VDDL": lp, "VSS": "0", "VNB": "0"}
        missing = [p for p in ports if p not in m]
        if missing:
            raise LatchshiftError(f"{PGEN}: bench does not know pins {missing} ({self.pgen_path()})")
        return [m[p] for p in ports]

    def write(self, path: Path, title: str, tstop: float) -> Path:
        raw = path.with_suffix(".raw")
        dk = self.deck
        dk.saves = list(dict.fromkeys(dk.saves))
        return render("lcff_bench.spice.j2", path, title=f"{self.d.title}: {title}", corner=self.corner,
                      model=self.cn["model"], temp=self.cn["temp"], vddh=self.vddh, vddl=self.vddl,
                      modellib=model_lib(self.cn["model"]), includes=self.includes(), supplies=dk.supplies,
                      sources=dk.sources, instances=dk.instances, caps=dk.caps, saves=dk.saves, step=STEP,
                      tstop=f"{tstop:.6e}", tmax=TMAX, raw=raw)


def run_deck(deck: Path, what: str) -> dict[str, np.ndarray]:
    raw = deck.with_suffix(".raw")
    raw.unlink(missing_ok=True)
    log = run(["ngspice", "-b", str(deck)], deck.parent, deck.with_suffix(".log"), what)
    if not raw.is_file():
        raise LatchshiftError(f"{what}: ngspice wrote no raw file ({deck.with_suffix('.log')})")
    if re.search(r"timestep too small|singular matrix", log, re.I):
        raise LatchshiftError(f"{what}: ngspice did not converge ({deck.with_suffix('.log')})")
    return read_raw(raw)


# ----- the two decks of a design at a corner ---------------------------------------------------------
def workdir_for(design: Design, corner: str, base: Path | None = None) -> Path:
    d = ((base or BUILD / "lcff") / f"{design.key}_{corner}").resolve()
    d.mkdir(parents=True, exist_ok=True)
    return d


def power_deck(design: Design, corner: str, d: Path, fanout: int = FANOUT, full: bool = True):
    """Pseudorandom D, D held 0, D held 1, the static copy (CLK and D left high), pin capacitance.
    full=False keeps the pseudorandom and the D-held-high groups only (the functional check)."""
    b = Bench(design, corner, fanout)
    vl = b.vddl
    first, bits = pseudorandom_bits()
    n_edges = WARMUP + NBITS + 1
    clk = clock_wave(vl, n_edges)
    # D changes at the falling clock edge before the rising edge that captures it
    rnd = pwl(first * vl, [(edge(WARMUP + i) - PERIOD / 2, bit * vl) for i, bit in enumerate(bits)])
    pad = [None] * (b.fanout - 1)
    b.group("r", clk, [rnd] + pad, metered=True)
    b.group("o", clk, [pwl(vl, [])] + pad, metered=True)
    if full:
        b.group("z", clk, [pwl(0.0, [])] + pad, metered=True)
        # static: two clock edges with D high, then CLK stays high (CKP low again after its pulse)
        b.group("s", clock_wave(vl, 3, hold_high_from=2), [pwl(vl, [])] + pad, metered=True)
        b.pin_cap_copy("c0", 0.0)
        b.pin_cap_copy("c1", vl)
    tstop = edge(WARMUP + NBITS) + PERIOD / 2 + 0.2e-9
    deck = b.write(d / "power.spice", "energy, static current, clock-pin capacitance", tstop)
    return deck, dict(first=first, bits=bits, tstop=tstop, fanout=b.fanout, full=full)


def timing_deck(design: Design, corner: str, d: Path, fanout: int = FANOUT):
    """Setup sweep (D edge s before the clock edge; both polarities) and hold sweep (D flips back h after)."""
    b = Bench(design, corner, fanout)
    vl = b.vddl
    clk = clock_wave(vl, 4)
    waves = []
    for s in SWEEP_SETUP:   # edge 0 captures 0, edge 1 captures 1 (D rises s before), edge 2 captures 0
        waves.append(("s", s, pwl(0.0, [(edge(1) - s - SLEW / 2, vl), (edge(2) - s - SLEW / 2, 0.0)])))
    for h in SWEEP_HOLD:    # D rises half a period before edge 1 and falls h after it; rises h after edge 2
        waves.append(("h", h, pwl(0.0, [(edge(1) - PERIOD / 2, vl), (edge(1) + h - SLEW / 2, 0.0),
                                         (edge(2) + h - SLEW / 2, vl)])))
    plan = []
    for g in range(math.ceil(len(waves) / b.fanout)):
        chunk = waves[g * b.fanout:(g + 1) * b.fanout]
        tags = b.group(f"g{g}", clk, [w for _, _, w in chunk] + [None] * (b.fanout - len(chunk)),
                       metered=False)
        plan += [(kind, val, f"g{g}", tag) for (kind, val, _), tag in zip(chunk, tags)]
    tstop = edge(3) + 0.5e-9
    deck = b.write(d / "timing.spice", "setup / hold / D-to-Q sweeps", tstop)
    return deck, dict(plan=plan, tstop=tstop)


# ----- measurement -----------------------------------------------------------------------------------
def measure_power(design: Design, corner: str, w: dict, info: dict) -> dict:
    cn = template()["corners"][corner]
    vh, vl = cn["vddh"], cn["vddl"]
    t = w["time"]
    t0 = edge(WARMUP) - PERIOD / 2
    t1 = t0 + NBITS * PERIOD
    fo = info["fanout"]

    def energy(name, a=t0, b=t1):
        return -(vh if name.startswith("h") else vl) * integral(t, w[f"i(v{name})"], a, b)

    res: dict = {"fanout": fo}
    groups = (("r", "random"), ("o", "d1")) + ((("z", "d0"),) if info["full"] else ())
    for g, label in groups:
        e = {"ff_vddh": energy(f"hf{g}_0") / NBITS, "ff_vddl": energy(f"lf{g}_0") / NBITS,
             "d_driver": energy(f"ld{g}_0") / NBITS, "clk_buffer": energy(f"lc{g}") / NBITS / fo}
        e["ff"] = e["ff_vddh"] + e["ff_vddl"]
        e["pgen"] = energy(f"lp{g}") / NBITS / fo if design.pulsed else 0.0
        e["clock"] = e["clk_buffer"] + e["pgen"]
        e["total"] = e["ff"] + e["d_driver"] + e["clock"]
        res[label] = e
    # Q against the sequence (pseudorandom copy), sampled 0.1 ns before each D change
    q = w["v(qr_0)"]
    res["q_samples"] = [value_at(t, q, edge(WARMUP + i) + PERIOD / 2 - 0.1e-9) for i in range(NBITS)]
    res["q_expect"] = list(info["bits"])
    res["q_o"] = [value_at(t, w["v(qo_0)"], edge(WARMUP + i) + PERIOD / 2 - 0.1e-9) for i in range(NBITS)]
    # the level-shifting node X over the measured cycles: its lowest value, how often it dips below
    # (1 - X_TOGGLE_FRAC) VDDH, and its lowest value just before a clock edge (restored or not)
    if design.x_node:
        for g, _ in groups:
            x = w[f"v(xff{g}_0.{design.x_net().lower()})"]
            m = (t >= t0) & (t <= t1)
            res[f"x_min_{g}"] = float(x[m].min())
            res[f"x_toggles_{g}"] = int(crossings(t[m], x[m], (1 - X_TOGGLE_FRAC) * vh, rising=False).size)
            res[f"x_pre_edge_min_{g}"] = min(value_at(t, x, edge(WARMUP + i) - 0.05e-9) for i in range(NBITS))
    if design.pulsed:   # the shared pulse: width at VDDL / 2, peak, delay from CLK (buffer output)
        ckp, ck = w["v(ckpr)"], w["v(ckr)"]
        k = WARMUP + 1
        up = first_cross(t, ckp, vl / 2, True, edge(k) - 0.2e-9)
        down = first_cross(t, ckp, vl / 2, False, up) if up is not None else None
        tc = first_cross(t, ck, vl / 2, True, edge(k) - 0.2e-9)
        m = (t >= edge(k)) & (t <= edge(k) + PERIOD / 2)
        res["pulse_width"] = None if down is None else down - up
        res["pulse_peak"] = float(ckp[m].max())
        res["pulse_delay"] = None if up is None or tc is None else up - tc
    if not info["full"]:
        return res
    res["q_z"] = [value_at(t, w["v(qz_0)"], edge(WARMUP + i) + PERIOD / 2 - 0.1e-9) for i in range(NBITS)]
    # static currents: the last 1 ns of the run, CLK and D high for > 60 ns by then
    ts = info["tstop"]
    res["static_vddh"] = -integral(t, w["i(vhfs_0)"], ts - 1.2e-9, ts - 0.2e-9) / 1e-9
    res["static_vddl"] = -integral(t, w["i(vlfs_0)"], ts - 1.2e-9, ts - 0.2e-9) / 1e-9
    res["q_static"] = value_at(t, w["v(qs_0)"], ts - 0.2e-9)
    # clock-pin capacitance: charge into the pin on each of its three rising edges / VDDL
    for c in ("c0", "c1"):
        for pin in design.clock_pins:
            cur = w[f"i(vcap{pin.lower()}{c})"]
            qs = []
            for k in range(3):
                a = edge(k) - SLEW if not pin.endswith("B") else edge(k) + 1e-9 - SLEW
                qs.append(-integral(t, cur, a, a + 0.5e-9))
            res[f"cpin_{pin}_{c}"] = float(np.mean(qs)) / vl
    return res


@dataclass
class Check:
    design: str
    corner: str
    ok: bool
    failures: list
    summary: str
    measured: dict


def with_pgen(design: Design, pgen: str, base: Path | None) -> Design:
    """The design with its pulse generator view: "extracted" (lsc_pgen laid out by layout_seq and
    extracted by Magic with parasitic capacitance) or "schematic" (its CDL)."""
    if not design.pulsed or design.pgen_netlist is not None or pgen == "schematic":
        return design
    if pgen != "extracted":
        raise LatchshiftError(f"unknown pulse generator view '{pgen}' (extracted, schematic)")
    return Design(**{**design.__dict__, "pgen_netlist": pgen_extracted(base)})


def extracted(name: str, base: Path | None = None) -> Path:
    """A library cell's layout extracted by Magic with parasitic capacitance; the netlist path."""
    from . import verify
    d = ((base or BUILD / "lcff") / f"extracted_{name}").resolve()
    d.mkdir(parents=True, exist_ok=True)
    gds = verify.cell_gds(name, d)
    _, pex = verify.extract(gds, name, d, f"{name}: extraction for the bench")
    return pex


def kit_extracted(name: str = KIT_FF, base: Path | None = None) -> Path:
    """A kit cell's own layout (the kit's GDS under PDK_ROOT, read in place, never copied into the project)
    extracted by Magic with parasitic capacitance, as ours are: the same level for the comparison."""
    from . import verify
    gds = pdk_root() / "libs.ref" / "sky130_fd_sc_hd" / "gds" / "sky130_fd_sc_hd.gds"
    if not gds.is_file():
        raise LatchshiftError(f"{gds}: the kit's GDS is missing")
    d = ((base or BUILD / "lcff") / f"extracted_{name}").resolve()
    d.mkdir(parents=True, exist_ok=True)
    _, pex = verify.extract(gds, name, d, f"{name}: kit cell extraction for the bench")
    return pex


def pgen_extracted(base: Path | None = None) -> Path:
    return extracted(PGEN, base)


def extracted_design(key: str, base: Path | None = None) -> Design:
    """A design with its own extracted layout as the flip-flop netlist (and the extracted pulse generator)."""
    d = DESIGNS[key]
    return Design(**{**d.__dict__, "key": f"{key}_ext", "title": d.title + ", extracted",
                     "netlist": kit_extracted(d.cell, base) if d.kit else extracted(d.cell, base),
                     "pgen_netlist": pgen_extracted(base) if d.pulsed else None})


def check(design: Design, corner: str, base: Path | None = None, pgen: str = "extracted",
          fanout: int = FANOUT) -> Check:
    """Functional check at a corner: Q follows the pseudorandom D (sampled each cycle) and, with D held
    high, stays high; every sample within the template's VDDH swing margin of its rail. For a design
    whose X node is not precharged each cycle (the CPN-LCFF), X must not dip by X_TOGGLE_FRAC of VDDH
    while D is held high."""
    design = with_pgen(design, pgen, base)
    d = workdir_for(design, corner, base)
    deck, info = power_deck(design, corner, d, fanout=fanout, full=False)
    res = measure_power(design, corner, run_deck(deck, f"{design.cell}: lcff check {corner}"), info)
    vh = template()["corners"][corner]["vddh"]
    swing = template()["checks"]["vddh_swing"]
    fails = []
    lo, hi = [], []
    for tag, samples, expect in (("pseudorandom", res["q_samples"], res["q_expect"]),
                                 ("D held high", res["q_o"], [1] * NBITS)):
        for i, (v, bit) in enumerate(zip(samples, expect)):
            (hi if bit else lo).append(v)
            if not (v >= swing * vh if bit else v <= (1 - swing) * vh):
                fails.append(f"Q {tag} cycle {i}: {v:.3f} V, want {bit}")
    if design.x_quiet:
        if res["x_toggles_o"] or res["x_min_o"] < (1 - X_TOGGLE_FRAC) * vh:
            fails.append(f"X toggles with D held high: {res['x_toggles_o']} dips, lowest {res['x_min_o']:.3f} V")
    summary = (f"Q low max {max(lo, default=0.0):.3f} V, high min {min(hi, default=vh):.3f} V of {vh} V "
               f"(margin {100 * (1 - swing):.0f} %)")
    if design.x_node:
        summary += f"; X with D high: lowest {res['x_min_o']:.3f} V, {res['x_toggles_o']} dips"
    return Check(design.key, corner, not fails, fails, summary, res)


def measure_timing(design: Design, corner: str, w: dict, info: dict) -> dict:
    cn = template()["corners"][corner]
    vh, vl = cn["vddh"], cn["vddl"]
    swing = template()["checks"]["vddh_swing"]
    t = w["time"]
    out = {"setup_rise": [], "setup_fall": [], "hold_rise": [], "hold_fall": []}
    for kind, val, g, tag in info["plan"]:
        ck = w[f"v(ck{g})"]
        d = w[f"v(d{tag})"]
        q = w[f"v(q{tag})"]
        tck = [first_cross(t, ck, vl / 2, True, edge(k) - 0.2e-9) for k in (1, 2)]
        ok1 = value_at(t, q, edge(1) + PERIOD / 2 + 0.3e-9) >= swing * vh
        ok2 = value_at(t, q, edge(2) + PERIOD / 2 + 0.3e-9) <= (1 - swing) * vh
        if kind == "s":
            for k, rising, ok, key in ((1, True, ok1, "setup_rise"), (2, False, ok2, "setup_fall")):
                td = first_cross(t, d, vl / 2, rising, edge(k - 1) + PERIOD / 2)
                tq = first_cross(t, q, vh / 2, rising, edge(k - 1) + PERIOD / 2)
                tc = tck[k - 1]
                row = {"s_set": val, "ok": bool(ok and td is not None and tq is not None and tc is not None)}
                if row["ok"]:
                    row.update(s=tc - td, dq=tq - td, cq=tq - tc)
                out[key].append(row)
        else:
            # hold of a 1 (D falls h after edge 1) and of a 0 (D rises h after edge 2), measured at the pins
            for k, rising, ok, key in ((1, False, ok1, "hold_rise"), (2, True, ok2, "hold_fall")):
                td = first_cross(t, d, vl / 2, rising, edge(k) - 0.9e-9)
                tc = tck[k - 1]
                out[key].append({"h_set": val, "ok": bool(ok), "h": None if td is None or tc is None
                                 else td - tc})
    return summarize_timing(out)


def summarize_timing(sw: dict) -> dict:
    res = {"sweeps": sw}
    for pol in ("rise", "fall"):
        rows = sorted(sw[f"setup_{pol}"], key=lambda r: -r["s_set"])
        if not rows or not rows[0]["ok"]:
            res[f"cq_{pol}"] = res[f"setup_{pol}"] = res[f"dq_{pol}"] = None
        else:
            cq0 = rows[0]["cq"]
            res[f"cq_{pol}"] = cq0
            setup = None
            for r in rows:                         # walk towards late data while the capture holds
                if not r["ok"] or r["cq"] > PUSHOUT * cq0:
                    break
                setup = r["s"]
            res[f"setup_{pol}"] = setup
            good = [r["dq"] for r in rows if r["ok"]]
            res[f"dq_{pol}"] = min(good)
            res[f"dq_{pol}_at"] = min((r for r in rows if r["ok"]), key=lambda r: r["dq"])["s"]
        hrows = sorted(sw[f"hold_{pol}"], key=lambda r: -r["h_set"])
        hold = None
        if hrows and hrows[0]["ok"]:
            for r in hrows:                        # walk towards early D changes while the capture holds
                if not r["ok"] or r["h"] is None:
                    break
                hold = r["h"]
        res[f"hold_{pol}"] = hold
        res[f"hold_{pol}_resolved"] = bool(hrows) and not hrows[-1]["ok"]
    return res


# ----- counts ----------------------------------------------------------------------------------------
def clock_nets(sub: cdl.Subckt, roots: set[str]) -> set[str]:
    """Clock pins plus every node an inverter of a clock node drives (transitively)."""
    nets = set(roots)
    rails = {"VDDH", "VDDL", "VSS", "VPWR", "VGND"}
    changed = True
    while changed:
        changed = False
        for dev in sub.devices:
            if dev.g in nets:
                out = dev.d if dev.s in rails else dev.s if dev.d in rails else None
                if out and out not in nets and out not in rails:
                    # an inverter: an n and a p device with the same gate drive this node from the rails
                    peers = [e for e in sub.devices if e.g == dev.g and out in (e.d, e.s)
                             and (e.d in rails or e.s in rails)]
                    if {"nfet" in e.model for e in peers} == {True, False}:
                        nets.add(out)
                        changed = True
    return nets


def counts(design: Design) -> dict:
    sub = kit_subckt(design.cell) if design.kit else cdl.parse(cell_dir(design.cell) / f"{design.cell}.cdl")
    cn = clock_nets(sub, set(design.clock_pins))
    res = {"transistors": len(sub.devices), "clocked": sum(d.g in cn for d in sub.devices),
           "width_um": round(sum(d.w for d in sub.devices), 3)}
    if design.pulsed:
        pg = cdl.parse(cell_dir(PGEN) / f"{PGEN}.cdl")
        res["pgen_transistors"] = len(pg.devices)   # every device of the pulse generator switches each cycle
    return res


# ----- one design at one corner -----------------------------------------------------------------------
def bench(design: Design, corner: str, base: Path | None = None, timing: bool = True,
          fanout: int = FANOUT, pgen: str = "extracted") -> dict:
    design = with_pgen(design, pgen, base)
    d = workdir_for(design, corner, base)
    what = f"{design.cell}: lcff bench {corner}"
    pdeck, pinfo = power_deck(design, corner, d, fanout)
    jobs = [(pdeck, pinfo, measure_power)]
    if timing:
        tdeck, tinfo = timing_deck(design, corner, d, fanout)
        jobs.append((tdeck, tinfo, measure_timing))
    res = {"design": design.key, "cell": design.cell, "corner": corner}
    with ThreadPoolExecutor(max_workers=len(jobs)) as ex:
        waves = list(ex.map(lambda j: run_deck(j[0], what), jobs))
    for (deck, info, fn), w in zip(jobs, waves):
        res.update(fn(design, corner, w, info))
    res.update(counts(design))
    return res


# ----- sizing of the CPN-LCFF X node -------------------------------------------------------------------
XNODE_DEVICES = ("XMP1", "XMN1", "XMN3", "XMN5", "XMP2")   # P1, N1 (D), N3 (CKP), N5 (QFB), P2 (load)
XNODE_P1_L = (0.5, 0.8, 1.2, 1.4, 2.0)
XNODE_PULSE = 2e-9


def xnode_sizing(corner: str, base: Path | None = None, lengths=XNODE_P1_L) -> list[dict]:
    """The CPN-LCFF X branch alone (QFB high, i.e. N5 on) for several P1 lengths: X during a long CKP
    pulse with D high (the pseudo-NMOS low level and P1's contention current) and with D low (X high),
    and the time X takes to return from 10 % to 90 % of VDDH once the pulse ends (P1 alone restores it)."""
    cn = template()["corners"][corner]
    vh, vl = cn["vddh"], cn["vddl"]
    sub = cdl.parse(cell_dir("lsc_lcff_cpn") / "lsc_lcff_cpn.cdl")
    devs = {x.name: x for x in sub.devices if x.name in XNODE_DEVICES}
    if set(devs) != set(XNODE_DEVICES):
        raise LatchshiftError(f"lsc_lcff_cpn: X branch devices {XNODE_DEVICES} not all in the CDL")
    lines, meters, saves = [], [], []
    for k, length in enumerate(lengths):
        for dl in ("1", "0"):
            tag = f"{k}_{dl}"
            net = {"X": f"x{tag}", "S1": f"s1{tag}", "S3": f"s3{tag}", "D": f"d{dl}", "CKP": "ckp",
                   "QFB": "qfb", "VSS": "0", "VNB": "0", "VPB": "vh", "VDDH": "vh", "Q": "vh"}
            for dev in devs.values():
                nets = [net[n] for n in (dev.d, dev.g, dev.s, dev.b)]
                if dev.name == "XMP1":
                    nets[2] = f"p{tag}"          # P1's source through its own meter
                lines.append((f"{dev.name}_{tag}", nets, dev.model, dev.w,
                              length if dev.name == "XMP1" else dev.l))
            meters.append((f"m{tag}", f"p{tag}"))
            saves += [f"v(x{tag})", f"i(vm{tag})"]
    d = (base or BUILD / "lcff") / f"xnode_{corner}"
    d.mkdir(parents=True, exist_ok=True)
    t_on, tstop = 0.2e-9, 0.2e-9 + XNODE_PULSE + 3e-9
    deck = render("lcff_xnode.spice.j2", d / "xnode.spice", cell="lsc_lcff_cpn", corner=corner,
                  model=cn["model"], temp=cn["temp"], vddh=vh, vddl=vl, modellib=model_lib(cn["model"]), t_on=t_on,
                  slew=SLEW, pulse=XNODE_PULSE, devices=lines, meters=meters, saves=saves,
                  tstop=f"{tstop:.6e}", raw=d / "xnode.raw")
    w = run_deck(deck, f"lsc_lcff_cpn: X-node sizing {corner}")
    t = w["time"]
    t_mid = t_on + XNODE_PULSE - 0.05e-9
    t_off = t_on + XNODE_PULSE + SLEW
    out = []
    for k, length in enumerate(lengths):
        x1, x0 = w[f"v(x{k}_1)"], w[f"v(x{k}_0)"]
        r10 = first_cross(t, x1, 0.1 * vh, True, t_off - 0.1e-9)
        r90 = first_cross(t, x1, 0.9 * vh, True, t_off - 0.1e-9)
        out.append({"p1_l": length, "x_low": value_at(t, x1, t_mid), "x_high": value_at(t, x0, t_mid),
                    "i_contention": value_at(t, w[f"i(vm{k}_1)"], t_mid),
                    "restore": None if r90 is None else r90 - t_off,
                    "restore_10_90": None if r10 is None or r90 is None else r90 - r10})
    return out


# ----- the Verilog models against the bench's sequence ---------------------------------------------------
def verilog_check(design: Design, base: Path | None = None, model: Path | None = None) -> list[str]:
    """Icarus Verilog: the model (with lsc_pgen for pulsed designs) clocked with the bench's pseudorandom
    D sequence; returns the cycles where Q differs from the D captured at that cycle's rising edge."""
    d = (base or BUILD / "lcff") / f"verilog_{design.key}"
    d.mkdir(parents=True, exist_ok=True)
    first, bits = pseudorandom_bits()
    tb = render("lcff_tb.v.j2", d / "tb.v", cell=design.cell, pulsed=design.pulsed,
                clock_pins=design.clock_pins, bits=bits, first=first, half=PERIOD / 2 * 1e9)
    srcs = [str(tb), str(model or cell_dir(design.cell) / f"{design.cell}.v")]
    if design.pulsed:
        srcs.append(str(cell_dir(PGEN) / f"{PGEN}.v"))
    what = f"{design.cell}: verilog model"
    run(["iverilog", "-o", str(d / "tb.vvp")] + srcs, d, d / "iverilog.log", what)
    text = run(["vvp", "-n", str(d / "tb.vvp")], d, d / "vvp.log", what)
    rows = re.findall(r"^CYCLE (\d+) D=(\S) Q=(\S)", text, re.M)
    if len(rows) != len(bits):
        raise LatchshiftError(f"{what}: expected {len(bits)} cycles, got {len(rows)} ({d / 'vvp.log'})")
    return [f"cycle {k}: D={dv} Q={qv}" for k, dv, qv in rows if dv != qv]


# ----- device rules of a mixed-supply cell -------------------------------------------------------------
def vddl_nets(sub: cdl.Subckt, inputs: list[str]) -> set[str]:
    """Nets that swing to VDDL only: the (VDDL) inputs and every node a PMOS on VDDL pulls up, through
    series PMOS too."""
    nets = set(inputs) | {"VDDL"}
    changed = True
    while changed:
        changed = False
        for d in sub.devices:
            if "nfet" in d.model:
                continue
            for a, b in ((d.s, d.d), (d.d, d.s)):
                if a in nets and b not in nets and b not in ("VDDH", "VSS"):
                    nets.add(b)
                    changed = True
    return nets - {"VDDL"}


def lifted_nets(sub: cdl.Subckt, low: set[str]) -> set[str]:
    """Nets pulled up through an NMOS whose gate is a VDDL net (a precharge to VDDL - Vth)."""
    return {n for d in sub.devices if "nfet" in d.model and d.g in low
            for a, n in ((d.d, d.s), (d.s, d.d)) if a in ("VDDH", "VDDL") and n not in ("VDDH", "VDDL", "VSS")}


def device_rule_violations(sub: cdl.Subckt, inputs: list[str]) -> list[str]:
    """The project's device rules: lvt NMOS exactly where the gate sees a VDDL-level net (a VDDL-swing net,
    or a node precharged to VDDL - Vth through an NMOS); no VDDL-swing net on the gate of a PMOS powered
    from VDDH; no PMOS joins VDDL and VDDH; L >= 0.15, nfet W >= 0.42."""
    low = vddl_nets(sub, inputs)
    lvt_gates = low | lifted_nets(sub, low)
    bad = []
    for d in sub.devices:
        n = "nfet" in d.model
        if d.l < template()["rules"]["min_l"] - 1e-9:
            bad.append(f"{d.name}: L={d.l}")
        if n and d.w < 0.42 - 1e-9:
            bad.append(f"{d.name}: nfet W={d.w} below the project's 0.42")
        if n and (d.g in lvt_gates) != d.model.endswith("_lvt"):
            bad.append(f"{d.name}: gate {d.g} {'is' if d.g in lvt_gates else 'is not'} a VDDL-level net, "
                       f"model {d.model}")
        if not n:
            if d.b != "VPB":
                bad.append(f"{d.name}: PMOS body {d.b}, not VPB")
            vddh_side = d.s not in low and d.d not in low
            if vddh_side and d.g in low:
                bad.append(f"{d.name}: VDDH PMOS gated by the VDDL net {d.g}")
            if {d.s, d.d} & {"VDDH"} and {d.s, d.d} & (low | {"VDDL"}):
                bad.append(f"{d.name}: PMOS between VDDH and a VDDL net")
        elif d.b != "VNB":
            bad.append(f"{d.name}: NMOS body {d.b}, not VNB")
    return bad
