"""The tile's configuration array: lsc_cfglatch cells in rows x cols, a word-line decoder, bit-line
drivers, placed and routed by OpenROAD, checked (DRC, LVS) and simulated on its extracted netlist.

    python -m latchshift.cfgarray verilog     # writes flow/cfgarray.v (committed) from the geometry
    python -m latchshift.cfgarray run         # flow + DRC + LVS into build/cfgarray/
    python -m latchshift.cfgarray sim tt      # writes/reads a pseudorandom pattern on the extracted array
    python -m latchshift.cfgarray report      # the flow's result and both corners into reports/cfgarray.md

Row r's word line is WL_r = (A == r) & WE: two lsc_nand2l_1 (address bit pairs, and the last address
bit with WE) into an lsc_nor2l_1, buffered by an lsc_bufl_4 that drives the row's 8 latches, all on
VDDL; the address complements come from lsc_invl_1. Each column's bit line BL_c is driven by
lsc_bufl_4 and its complement by lsc_invl_4, on VDDL. The latches hold their state on VDDH. (With
lsc_nor2l_1 driving a row and x1 bit-line drivers, measured on the extracted array at tt, the word line
reached only 1.1 V by the end of a 4 ns enable and no 0 could be written: the VDDH latch pulls
a weak VDDL bit line with it.) The geometry (8 x 8, 57 bits used) is bitstream.ROWS x COLS.
"""
from __future__ import annotations

import random
import re
import sys
from pathlib import Path

import numpy as np

from . import bitstream
from .config import BUILD, ROOT, LatchshiftError, model_lib, template
from .tools import render, run, workdir

TOP = "cfgarray"
VERILOG = ROOT / "flow" / f"{TOP}.v"
CYCLE = 10e-9        # one write: address/data settle, WE pulse, WE low
WE_RISE, WE_FALL = 3e-9, 7e-9
EDGE = 50e-12
HOLD = 100e-9        # after the last write: no write enable, no clock, then every bit is read
SAMPLE = 0.5e-9      # each cycle's state is read this long before the cycle ends


def abits(rows: int) -> int:
    return max(1, (rows - 1).bit_length())


def instances(rows: int = bitstream.ROWS, cols: int = bitstream.COLS) -> list[tuple[str, str, dict]]:
    """(cell, instance, {pin: net}) of the array: ports A<i>, WE, BL<c>, Q_<r>_<c>; internal nets AN<i>,
    bld<c>, bln<c>, wlp<r>, wl<r>, d<r>a, d<r>b, qn_<r>_<c>."""
    n = abits(rows)
    if n != 3:
        raise LatchshiftError(f"cfgarray: the decoder is built for 3 address bits, not {n} ({rows} rows)")
    out = [("lsc_invl_1", f"ua{i}", {"A": f"A{i}", "Y": f"AN{i}"}) for i in range(n)]
    for c in range(cols):
        out.append(("lsc_bufl_4", f"ub{c}", {"A": f"BL{c}", "Y": f"bld{c}"}))
        out.append(("lsc_invl_4", f"un{c}", {"A": f"BL{c}", "Y": f"bln{c}"}))
    for r in range(rows):
        a = [f"A{i}" if r >> i & 1 else f"AN{i}" for i in range(n)]
        out.append(("lsc_nand2l_1", f"ud{r}a", {"A": a[0], "B": a[1], "Y": f"d{r}a"}))
        out.append(("lsc_nand2l_1", f"ud{r}b", {"A": a[2], "B": "WE", "Y": f"d{r}b"}))
        out.append(("lsc_nor2l_1", f"uw{r}", {"A": f"d{r}a", "B": f"d{r}b", "Y": f"wlp{r}"}))
        out.append(("lsc_bufl_4", f"uwb{r}", {"A": f"wlp{r}", "Y": f"wl{r}"}))
        for c in range(cols):
            out.append(("lsc_cfglatch", f"ul_{r}_{c}", {"WL": f"wl{r}", "BL": f"bld{c}", "BLB": f"bln{c}",
                                                       "Q": f"Q_{r}_{c}", "QN": f"qn_{r}_{c}"}))
    return out


def verilog(rows: int = bitstream.ROWS, cols: int = bitstream.COLS) -> str:
    insts = instances(rows, cols)
    n = abits(rows)
    ins = [f"A{i}" for i in range(n)] + ["WE"] + [f"BL{c}" for c in range(cols)]
    outs = [f"Q_{r}_{c}" for r in range(rows) for c in range(cols)]
    lines = [f"// {TOP}: {rows} x {cols} configuration latch array with its word-line decoder and",
             "// bit-line drivers. Written by `python -m latchshift.cfgarray verilog`; do not edit.",
             f"module {TOP} ({', '.join(ins + outs)});"]
    lines += [f"  input {p};" for p in ins] + [f"  output {p};" for p in outs]
    # internal names differ from the ports in more than case: netgen reads SPICE case-insensitively
    wires = [f"AN{i}" for i in range(n)] + [f"bld{c}" for c in range(cols)] + [f"bln{c}" for c in range(cols)]
    wires += [f"wl{r}" for r in range(rows)] + [f"wlp{r}" for r in range(rows)]
    wires += [f"d{r}a" for r in range(rows)] + [f"d{r}b" for r in range(rows)]
    wires += [f"qn_{r}_{c}" for r in range(rows) for c in range(cols)]
    lines += [f"  wire {w};" for w in wires]
    for cell, name, conns in insts:
        lines.append(f"  {cell} {name} (" + ", ".join(f".{p}({v})" for p, v in conns.items()) + ");")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def write_verilog(path: Path = VERILOG) -> Path:
    path.write_text(verilog())
    return path


def flow(out: Path | None = None) -> dict:
    from . import block
    if VERILOG.read_text() != verilog():
        raise LatchshiftError(f"{VERILOG}: stale; run python -m latchshift.cfgarray verilog")
    return block.run_block(out or BUILD / TOP, VERILOG, top=TOP, settings=template()["cfgarray"])


# ----- simulation on the extracted array ----------------------------------------------------------
def pattern(seed: int, rows: int = bitstream.ROWS, cols: int = bitstream.COLS) -> list[tuple[int, list[int]]]:
    """Two passes over every address in a shuffled order, each with a fresh pseudorandom word."""
    rng = random.Random(seed)
    writes = []
    for _ in range(2):
        order = list(range(rows))
        rng.shuffle(order)
        writes += [(a, [rng.randint(0, 1) for _ in range(cols)]) for a in order]
    return writes


def pwl(levels: list[tuple[float, float]]) -> str:
    """A PWL string from (time of change, new level) pairs, each change a ramp of EDGE."""
    pts, prev = [], None
    for t, v in levels:
        if prev is None:
            pts.append(f"0 {v}")
        elif v != prev:
            pts += [f"{t:.6g} {prev}", f"{t + EDGE:.6g} {v}"]
        prev = v
    return " ".join(pts)


def subckt_ports(netlist: Path) -> list[str]:
    text = netlist.read_text()
    m = re.search(rf"^\.subckt {TOP} (.*?)(?=^[^+])", text, re.M | re.S | re.I)
    if not m:
        raise LatchshiftError(f"{netlist}: no .subckt {TOP}")
    return m.group(1).replace("\n+", " ").split()


def simulate(corner: str, netlist: Path, d: Path, seed: int = 1) -> dict:
    netlist = Path(netlist)
    t = template()
    if corner not in t["corners"]:
        raise LatchshiftError(f"unknown corner '{corner}'")
    cn = t["corners"][corner]
    rows, cols, n = bitstream.ROWS, bitstream.COLS, abits(bitstream.ROWS)
    writes = pattern(seed)
    vl = cn["vddl"]
    src: dict[str, list] = {f"A{i}": [] for i in range(n)}
    src.update({f"BL{c}": [] for c in range(cols)})
    src["WE"] = []
    for k, (addr, word) in enumerate(writes):
        t0 = k * CYCLE
        for i in range(n):
            src[f"A{i}"].append((t0, vl * (addr >> i & 1)))
        for c in range(cols):
            src[f"BL{c}"].append((t0, vl * word[c]))
        src["WE"] += [(t0, 0.0), (t0 + WE_RISE, vl), (t0 + WE_FALL, 0.0)]
    tstop = len(writes) * CYCLE + HOLD
    ports = subckt_ports(netlist)
    known = set(src) | {f"Q_{r}_{c}" for r in range(rows) for c in range(cols)} | {"VDDH", "VDDL", "VSS"}
    odd = [p for p in ports if p not in known]
    if odd:
        raise LatchshiftError(f"{netlist}: unexpected ports {odd[:5]}")
    qs = [f"Q_{r}_{c}" for r in range(rows) for c in range(cols)]
    missing = [q for q in qs if q not in ports]
    if missing:
        raise LatchshiftError(f"{netlist}: the extracted array lacks outputs {missing[:5]}")
    data = d / f"q_{corner}.txt"
    deck = render("cfgarray_sim.spice.j2", d / f"sim_{corner}.spice", top=TOP, corner=corner, modellib=model_lib(cn["model"]),
                  model=cn["model"], netlist=netlist, temp=cn["temp"], vddh=cn["vddh"], vddl=vl,
                  sources=[(k, pwl(v)) for k, v in src.items()], ports=ports, tstop=f"{tstop:.6g}",
                  step="0.2n", data=data, probes=qs)
    run(["ngspice", "-b", str(deck)], d, d / f"sim_{corner}.log", f"{TOP}: sim_{corner}", timeout=3000)
    if not data.is_file():
        raise LatchshiftError(f"{TOP}: sim_{corner}: ngspice wrote no {data.name} ({d / f'sim_{corner}.log'})")
    raw = np.loadtxt(data, skiprows=1)
    time = raw[:, 0]
    vals = raw[:, 1:]          # wr_singlescale: one time column, then one column per probe
    if vals.shape[1] != len(qs):
        raise LatchshiftError(f"{TOP}: sim_{corner}: {vals.shape[1]} columns in {data}, expected {len(qs)}")

    def read_all(at: float) -> np.ndarray:
        return np.array([np.interp(at, time, vals[:, j]) for j in range(len(qs))]).reshape(rows, cols)

    vh, swing = cn["vddh"], t["checks"]["vddh_swing"]
    model = bitstream.ConfigArray(rows, cols)
    written: set[int] = set()
    wrong, disturbed, worst = [], [], [vh, 0.0]

    def compare(volts: np.ndarray, when: str, target: int | None):
        for a in sorted(written):
            want = model.read(a)
            for c in range(cols):
                v = volts[a, c]
                if want[c]:
                    worst[0] = min(worst[0], v)
                else:
                    worst[1] = max(worst[1], v)
                ok = v >= swing * vh if want[c] else v <= (1 - swing) * vh
                if not ok:
                    entry = f"{when}: Q_{a}_{c}={v:.3f} V, model {want[c]}"
                    (wrong if a == target else disturbed).append(entry)

    for k, (addr, word) in enumerate(writes):
        model.write(addr, word)
        written.add(addr)
        compare(read_all((k + 1) * CYCLE - SAMPLE), f"after write {k} (address {addr})", addr)
    compare(read_all(tstop - SAMPLE), f"after {HOLD * 1e9:.0f} ns without write enable", None)
    return {"ok": not wrong and not disturbed, "writes": len(writes), "bits": rows * cols,
            "wrong": wrong[:8], "disturbed": disturbed[:8], "high_min": worst[0], "low_max": worst[1],
            "vddh": vh}


def damaged_netlist(netlist: Path, dest: Path, row: int = 3) -> Path:
    """The extracted array with word line `row` tied to its neighbour `row + 1`."""
    text = Path(netlist).read_text()
    a, b = word_line_net(text, row), word_line_net(text, row + 1)
    lines = text.splitlines()
    end = max(i for i, l in enumerate(lines) if l.lower().startswith(".ends"))
    lines.insert(end, f"Rdamage {a} {b} 1")
    dest.write_text("\n".join(lines) + "\n")
    return dest


def word_line_net(text: str, row: int) -> str:
    """The net on the WL pins of row `row`'s latches (those whose Q is a Q_<row>_<c> port) in Magic's
    extracted netlist; instance names there are Magic's, so the row is found by connectivity."""
    ports = subckt_ports_of(text, "lsc_cfglatch")
    nets = {n[ports.index("WL")] for _, sub, n in spice_instances(text)
            if sub == "lsc_cfglatch" and n[ports.index("Q")].startswith(f"Q_{row}_")}
    if len(nets) != 1:
        raise LatchshiftError(f"{TOP}: row {row}'s latches sit on word lines {sorted(nets)} in the extracted netlist")
    return nets.pop()


def spice_instances(text: str):
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        t = line.split()
        if t and t[0].upper().startswith("X") and not any("=" in x for x in t):
            yield t[0], t[-1], t[1:-1]


def subckt_ports_of(text: str, name: str) -> list[str]:
    joined = re.sub(r"\n\+", " ", text)
    m = re.search(rf"^\.subckt {name} (.*)$", joined, re.M | re.I)
    if not m:
        raise LatchshiftError(f"{TOP}: no .subckt {name} in the extracted netlist")
    return m.group(1).split()


def report() -> str:
    import json
    src = BUILD / TOP / "result.json"
    if not src.is_file():
        raise LatchshiftError(f"{src}: no flow result; run python -m latchshift.cfgarray run")
    res = json.loads(src.read_text())
    net = Path(res["pex_netlist"])
    f = res["facts"]
    lines = [f"# Configuration array ({bitstream.ROWS} x {bitstream.COLS} lsc_cfglatch, decoder, bit-line drivers)", "",
             "Placed and routed by OpenROAD from `flow/cfgarray.v` (`python -m latchshift.cfgarray run`), "
             "Magic-extracted with parasitic capacitance, simulated in ngspice: 16 pseudorandom writes (every "
             f"address twice, shuffled), each followed by a read of all 64 bits; then {HOLD * 1e9:.0f} ns with no "
             "write enable and no clock, and a last read. Every read is compared with the Python model "
             "(latchshift.bitstream.ConfigArray) on every written address. Regenerate: "
             "`python -m latchshift.cfgarray report`.", "",
             "| check | result |", "|---|---|",
             f"| cells (by master) | {', '.join(f'{k} x{v}' for k, v in sorted(f['by_master'].items()))} |",
             f"| Magic DRC (full) | {res['drc_magic']['count']} errors |",
             f"| KLayout deck (feol, beol, offgrid) | {res['drc_klayout']['count']} errors |",
             f"| netgen LVS | {res['lvs']['verdict']} |",
             f"| detailed-router violations | {res['router_violations']} |"]
    for corner in template()["corners"]:
        d = workdir(BUILD / TOP, f"report_{corner}")
        r = simulate(corner, net, d)
        lines.append(f"| {corner}: {r['writes']} writes, {r['bits']} bits | "
                     f"{'all reads agree with the model' if r['ok'] else 'MISMATCH'}; stored 1 >= {r['high_min']:.3f} V, "
                     f"stored 0 <= {r['low_max']:.3f} V (VDDH {r['vddh']} V) |")
        print(f"[{TOP}] {corner}: {'pass' if r['ok'] else 'FAIL'}", flush=True)
    text = "\n".join(lines) + "\n"
    (ROOT / "reports" / f"{TOP}.md").write_text(text)
    return text


def main(argv: list[str]) -> int:
    try:
        if argv == ["verilog"]:
            print(f"[{TOP}] wrote {write_verilog()}")
        elif argv == ["run"]:
            res = flow()
            print(f"[{TOP}] DRC magic {res['drc_magic']['count']}, klayout {res['drc_klayout']['count']}, "
                  f"LVS: {res['lvs']['verdict']}")
        elif argv == ["report"]:
            report()
            print(f"[{TOP}] wrote reports/{TOP}.md")
        elif len(argv) == 2 and argv[0] == "sim":
            net = BUILD / TOP / "lvs" / f"{TOP}.pex.spice"
            if not net.is_file():
                raise LatchshiftError(f"{net}: no extracted array; run python -m latchshift.cfgarray run")
            d = workdir(BUILD / TOP, f"sim_{argv[1]}")
            print(simulate(argv[1], net, d))
        else:
            print(__doc__, file=sys.stderr)
            return 2
    except LatchshiftError as e:
        print(f"latchshift: error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
