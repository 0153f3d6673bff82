"""The 4-input LUT macro on VDDL (lut4l): netlist, place and route, DRC, LVS, extraction, and the
truth-table check of the extracted macro against the LUT's Verilog model.

    python -m latchshift.lut cases            # writes tests/cases/lut_configs.txt (the test configurations)
    python -m latchshift.lut run              # netlist, OpenROAD, Magic / KLayout DRC, extraction, LVS
                                              # into build/lut/ (reused while its inputs are unchanged)
    python -m latchshift.lut check tt|ss      # every configuration of tests/cases/lut_configs.txt on
                                              # the extracted macro (after run)
    python -m latchshift.lut report           # reports/lut.md: ours beside a LUT4 of the kit's mux4_1

Structure (Y = lut_init[{I3, I2, I1, I0}], lut_init bit k on pin Mk):

- M0..M15: the configuration bits, full VDDH swing (lsc_cfglatch Q). Each enters the VDDL domain
  through a VDDL inverter with a regular NMOS (lsc_invlh_1: its gate sees VDDH levels, lvt being for
  gates that see VDDL signals): its PMOS source is VDDL, so a VDDH high only turns the PMOS off
  harder, and the tree only ever carries VDDL levels (no VDDH level reaches a transmission gate, whose
  PMOS gate swings to VDDL only). The tree thus carries the complement of the bits.
- a 16:1 tree of lsc_tgmux2l: I0 selects at the leaves (8 muxes), I1 at level 2 (4), I2 at level 3
  (2), I3 at the root (1). After level 2 a VDDL inverter (MID) restores the drive and the bit
  polarity; the root output is buffered (OUT) onto Y (VDDL).
- each select Ii is made in both polarities by two VDDL inverters (SEL_DRIVER): SiN = !Ii, SiT = !SiN;
  Ii itself drives one inverter only, SiN and SiT drive the SELN / SEL pins of the level's muxes.

The macro is placed and routed by OpenROAD on our site (templates/flow.tcl.j2, the block's VDDL rows and PDN)
and the DEF is merged with the cells' GDS by KLayout into build/lut/lut4l.gds; its LVS reference is
composed from the cells' hand-written CDL.
"""
from __future__ import annotations

import json
import os
import random
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import block, cells, verify
from .config import BUILD, ROOT, TEMPLATES, LatchshiftError, model_lib, pdk_root, template, tool
from .tools import render, run

TOP = "lut4l"
MUX = "lsc_tgmux2l"
ENTRY = "lsc_invlh_1"          # config bit (VDDH) -> tree (VDDL), inverting (regular NMOS)
MID = "lsc_invl_2"             # after level 2, inverting
OUT = "lsc_bufl_4"             # Y
# per select I0..I3: (the inverter making SiN from Ii, the one making SiT from SiN); Ii drives 8, 4, 2, 1 muxes
SEL_DRIVER = [("lsc_invl_4", "lsc_invl_4"), ("lsc_invl_2", "lsc_invl_2"), ("lsc_invl_1", "lsc_invl_1"),
              ("lsc_invl_1", "lsc_invl_1")]
CASES = ROOT / "tests" / "cases" / "lut_configs.txt"
REPORT = ROOT / "reports" / "lut.md"
WORK = BUILD / "lut"
NBITS = 16
SELECTS = [f"I{i}" for i in range(4)]
CONFIG_PINS = [f"M{k}" for k in range(NBITS)]


def say(msg: str, top: str = "lut") -> None:
    """A progress line named after the block it is about (the LUT, or another macro lut.build builds)."""
    print(f"[{top}] {msg}", flush=True)


def settings() -> dict:
    return template()["lut"]


# ----- netlist -------------------------------------------------------------------------------------
def instances() -> list[tuple[str, str, dict]]:
    """(cell, instance, {pin: net}) of the LUT."""
    out = []
    for k in range(NBITS):
        out.append((ENTRY, f"uc{k}", {"A": f"M{k}", "Y": f"mb{k}"}))
    for i, (dn, dt) in enumerate(SEL_DRIVER):
        out.append((dn, f"us{i}n", {"A": f"I{i}", "Y": f"s{i}n"}))
        out.append((dt, f"us{i}t", {"A": f"s{i}n", "Y": f"s{i}t"}))

    def mux(name, d0, d1, sel, z):
        out.append((MUX, name, {"D0": d0, "D1": d1, "SEL": f"s{sel}t", "SELN": f"s{sel}n", "Z": z}))

    for j in range(8):
        mux(f"um1_{j}", f"mb{2 * j}", f"mb{2 * j + 1}", 0, f"a{j}")
    for j in range(4):
        mux(f"um2_{j}", f"a{2 * j}", f"a{2 * j + 1}", 1, f"b{j}")
        out.append((MID, f"ui{j}", {"A": f"b{j}", "Y": f"c{j}"}))
    for j in range(2):
        mux(f"um3_{j}", f"c{2 * j}", f"c{2 * j + 1}", 2, f"d{j}")
    mux("um4", "d0", "d1", 3, "e")
    out.append((OUT, "uo", {"A": "e", "Y": "Y"}))
    return out


def ports() -> list[str]:
    return CONFIG_PINS + SELECTS + ["Y"]


def design() -> dict:
    """What build() places, routes and checks: the LUT. Another macro (latchshift.le) passes its own
    dict with these keys: top, instances, inputs, outputs (ports = inputs + outputs), settings (its
    template section: utilization, core_margin, placement_density, strap_width, strap_spacing),
    title (the netlist's comment) and sources (further files its build key depends on); optional: inouts,
    floorplan, pins, boundary_pdn (latchshift.tile's fixed die, edge pins and PDN to the die edges) and
    pex (False: extraction for LVS only)."""
    return {"top": TOP, "instances": instances(), "inputs": CONFIG_PINS + SELECTS, "outputs": ["Y"],
            "settings": settings(), "title": "4-input LUT on VDDL, written by latchshift.lut", "sources": []}


def verilog(dest: Path, dz: dict | None = None) -> Path:
    """The structural Verilog of the macro (OpenROAD's input and the Icarus structural check)."""
    dz = dz or design()
    top, insts, ports_ = dz["top"], dz["instances"], dz["inputs"] + dz["outputs"] + dz.get("inouts", [])
    nets = sorted({n for _, _, c in insts for n in c.values()} - set(ports_))
    lines = [f"// {top}: {dz['title']} (do not edit)",
             f"module {top} ({', '.join(ports_)});"]
    lines += [f"  input {p};" for p in dz["inputs"]] + [f"  output {p};" for p in dz["outputs"]]
    lines += [f"  inout {p};" for p in dz.get("inouts", [])]
    lines += [f"  wire {n};" for n in nets]
    for c, name, conns in insts:
        lines.append(f"  {c} {name} (" + ", ".join(f".{p}({n})" for p, n in conns.items()) + ");")
    lines.append("endmodule")
    dest.write_text("\n".join(lines) + "\n")
    return dest


def reference_netlist(dest: Path, dz: dict | None = None) -> Path:
    """LVS reference: the cells' hand-written CDL and the macro's instances; bodies on the rails."""
    dz = dz or design()
    block.compose_reference(dz["top"], dz["inputs"] + dz["outputs"] + dz.get("inouts", []), dz["instances"],
                            dest, "latchshift.lut")
    return dest


# ----- place, route, check -------------------------------------------------------------------------
def check_gds(gds: Path, dz: dict, d: Path, res: dict, times: dict) -> bool:
    """Magic DRC, the kit's KLayout deck, extraction and netgen LVS of a merged macro layout (against the
    reference composed from dz's instances and the cells' CDL) into d; results into res, wall times into
    times, the checks' CPU seconds (each tool's own, all its threads) into times["<check>_cpu"]; True when
    the layout matches its reference. With dz["pex"] False the extraction writes no parasitic netlist."""
    top = dz["top"]

    def cpu_s(*runs):
        return round(sum(c["user_s"] + c["sys_s"] for c in runs), 1)

    def drc(deck, fn):
        st = time.time()
        dd = d / deck
        dd.mkdir()
        cpu: dict = {}
        n, rules = fn(gds, top, dd, f"{top}: {deck}", cpu=cpu)
        res[deck] = {"count": n, "rules": rules}
        times[deck] = round(time.time() - st, 1)
        times[f"{deck}_cpu"] = cpu_s(cpu)
        say(f"{deck}: {n} errors", top)

    def lvs():
        st = time.time()
        ld = d / "lvs"
        ld.mkdir()
        ref = reference_netlist(ld / f"{top}.ref.spice", dz)
        ce: dict = {}
        cn: dict = {}
        lvs_net, pex_net = verify.extract(gds, top, ld, f"{top}: extraction", pex=dz.get("pex", True), cpu=ce)
        ok, verdict = verify.netgen(lvs_net, ref, top, ld, f"{top}: lvs", cpu=cn)
        res["lvs"] = {"match": ok, "verdict": verdict, "report": str(ld / "lvs.rpt")}
        if pex_net:
            res["pex_netlist"] = str(pex_net)
        times["lvs"] = round(time.time() - st, 1)
        times["lvs_cpu"] = cpu_s(ce, cn)
        say(f"lvs: {verdict}", top)

    say("Magic DRC, KLayout DRC, extraction and netgen LVS (in parallel)", top)
    with ThreadPoolExecutor(3) as ex:
        futs = [ex.submit(drc, "drc_magic", verify.drc_magic_file),
                ex.submit(drc, "drc_klayout", verify.drc_klayout_file), ex.submit(lvs)]
        for f in futs:
            f.result()
    ok = res["lvs"]["match"]
    return ok


def build(out: Path | None = None, dz: dict | None = None) -> dict:
    """Netlist, OpenROAD, GDS merge, Magic and KLayout DRC, extraction, netgen LVS into out (of the
    LUT, or of the macro dz: see design())."""
    dz = dz or design()
    top = dz["top"]
    d = Path(out) if out else WORK
    pdk_root()
    block.kit_tech_lef()
    for t in ("openroad", "magic", "netgen", "klayout"):
        tool(t)
    for c in {c for c, _, _ in dz["instances"]}:
        cells.get(c)
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    times: dict[str, float] = {}
    t0 = time.time()
    try:
        say("netlist, technology set-up, cell GDS", top)
        v = verilog(d / f"{top}.v", dz)
        paths = block.tech_setup(d)
        cgds = d / "cells.gds"
        block.cells_gds(cgds)
        flow = block.render_flow(d, top, v, dz["settings"], paths, floorplan=dz.get("floorplan"),
                                 pins=dz.get("pins"), boundary_pdn=dz.get("boundary_pdn"), insts=dz["instances"])
        say("OpenROAD: floorplan, taps, placement, PDN, fill, routing", top)
        log = block.run_openroad(flow, d, top, times)
        def_path = d / f"{top}.def"
        facts = block.def_facts(def_path)
        gds = d / f"{top}.gds"
        block.def_to_gds(def_path, [paths["tech_lef"], paths["site_lef"], paths["lib_lef"]], cgds, gds, d, top)
        res = {"gds": str(gds), **block.routed_result(facts, log, d)}
        ok = check_gds(gds, dz, d, res, times)
    except LatchshiftError:
        if not os.environ.get("LATCHSHIFT_KEEP"):
            shutil.rmtree(d, ignore_errors=True)
        raise
    times["total"] = round(time.time() - t0, 1)
    res["times_s"] = times
    res["ok"] = res["drc_magic"]["count"] == 0 and res["drc_klayout"]["count"] == 0 and ok \
        and res["router_violations"] == 0
    (d / "result.json").write_text(json.dumps(res, indent=1))
    return res


def _key(d: Path, dz: dict | None = None) -> str:
    """What the macro's build depends on: the cells' layouts and CDL, the netlist, the flow and the checks."""
    import hashlib
    from . import layout
    dz = dz or design()
    d.mkdir(parents=True, exist_ok=True)
    h = hashlib.sha256()
    for n in cells.names():     # every cell's drawn shapes (the GDS file itself carries a time stamp)
        cv = layout.canvas(cells.get(n))
        h.update(repr((n, cv.width, cv.shapes, cv.labels)).encode())
    h.update(verilog(d / "key.v", dz).read_bytes())
    (d / "key.v").unlink()
    from . import lef
    h.update(lef.library_lef().encode())
    for c in sorted({c for c, _, _ in dz["instances"]}):
        h.update(cells.get(c).cdl_path.read_bytes())
    src = Path(__file__).parent
    for p in (TEMPLATES / "flow.tcl.j2", block.FLOW / "rows.tcl", TEMPLATES / "magic_drc.tcl.j2", TEMPLATES / "magic_extract.tcl.j2",
              block.FLOW / "pdn.tcl", ROOT / "tech" / "template.toml", src / "lut.py", src / "verify.py",
              src / "block.py", *dz["sources"]):
        h.update(p.read_bytes())
    return h.hexdigest()


def ensure_built(out: Path | None = None, dz: dict | None = None) -> dict:
    """The build in out if its inputs are unchanged, else a new one; concurrent callers wait for one build."""
    d = Path(out) if out else WORK
    with block.locked(d):
        key = _key(d.parent / f".{d.name}.key", dz)
        p = d / "result.json"
        if p.is_file():
            res = json.loads(p.read_text())
            if res.get("key") == key:
                return res
        res = build(d, dz)
        res["key"] = key
        p.write_text(json.dumps(res, indent=1))
        return res


def built(out: Path | None = None) -> dict:
    d = Path(out) if out else WORK
    p = d / "result.json"
    if not p.is_file():
        raise LatchshiftError(f"{p}: no LUT build (run: python -m latchshift.lut run)")
    return json.loads(p.read_text())


# ----- configurations ------------------------------------------------------------------------------
def _word(f) -> int:
    """lut_init of a function of the code {I3, I2, I1, I0}."""
    return sum(1 << k for k in range(NBITS) if f([k >> i & 1 for i in range(4)]))


def configs() -> list[tuple[str, int]]:
    s = settings()
    out = [("and4", _word(lambda x: all(x))), ("or4", _word(lambda x: any(x))),
           ("xor4", _word(lambda x: sum(x) % 2)), ("maj4", _word(lambda x: sum(x) >= 3)),
           ("const0", 0), ("const1", (1 << NBITS) - 1), ("mux_i3_i1_i0", _word(lambda x: x[1] if x[3] else x[0]))]
    rng = random.Random(s["seed"])
    out += [(f"rand{n}", rng.getrandbits(NBITS)) for n in range(s["random_configs"])]
    return out


def write_cases(path: Path = CASES) -> Path:
    lines = ["# LUT4 test configurations, written by `python -m latchshift.lut cases` (do not edit):",
             "# name lut_init (hex); Y = lut_init[{I3, I2, I1, I0}]"]
    lines += [f"{n} {w:04x}" for n, w in configs()]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def read_cases(path: Path = CASES) -> list[tuple[str, int]]:
    if not path.is_file():
        raise LatchshiftError(f"{path}: no LUT configurations (run: python -m latchshift.lut cases)")
    out = []
    for num, line in enumerate(path.read_text().splitlines(), 1):
        t = line.split("#", 1)[0].split()
        if not t:
            continue
        if len(t) != 2 or not re.fullmatch(r"[0-9a-fA-F]{1,4}", t[1]):
            raise LatchshiftError(f"{path}:{num}: expected 'name hex16', got '{line}'")
        out.append((t[0], int(t[1], 16)))
    return out


def codes() -> list[int]:
    """Input codes {I3, I2, I1, I0} of one truth-table run: all 16 and back to the first."""
    return list(range(16)) + [0]


# ----- the Verilog model ---------------------------------------------------------------------------
def model_table(words: list[int], d: Path, structural: bool = False) -> list[list[int]]:
    """Y of the LUT's Verilog model (or of the structural netlist with the cells' Verilog models) in
    Icarus Verilog for each configuration word and each code of codes()."""
    d = Path(d).resolve()
    d.mkdir(parents=True, exist_ok=True)
    model = render("lut_model.v.j2", d / "lut_model.v", top=TOP, nbits=NBITS)
    tb = render("lut_tb.v.j2", d / "lut_tb.v", dut=TOP if structural else f"{TOP}_model", nbits=NBITS,
                words=words, codes=codes())
    srcs = [str(tb)]
    if structural:
        used = sorted({c for c, _, _ in instances()})
        srcs += [str(verilog(d / f"{TOP}.v"))] + [str(cells.get(c).verilog_path) for c in used]
    else:
        srcs.append(str(model))
    what = f"{TOP}: verilog {'netlist' if structural else 'model'}"
    run(["iverilog", "-o", str(d / "tb.vvp")] + srcs, d, d / "iverilog.log", what)
    text = run(["vvp", "-n", str(d / "tb.vvp")], d, d / "vvp.log", what)
    rows: dict[int, list[int]] = {}
    for line in text.splitlines():
        m = re.fullmatch(r"ROW (\d+) (\d+) (\S+)", line.strip())
        if m:
            if m.group(3) not in ("0", "1"):
                raise LatchshiftError(f"{what}: gives '{line}' (not 0/1) ({d / 'vvp.log'})")
            rows.setdefault(int(m.group(1)), []).append(int(m.group(3)))
    table = [rows.get(i, []) for i in range(len(words))]
    if any(len(r) != len(codes()) for r in table):
        raise LatchshiftError(f"{what}: incomplete output ({d / 'vvp.log'})")
    return table


# ----- ngspice on the extracted macro --------------------------------------------------------------
def subckt_ports(netlist: Path, name: str) -> list[str]:
    """Ports of .subckt name, continuation lines included (Magic wraps long port lists)."""
    text = re.sub(r"\n\+", " ", netlist.read_text())
    for line in text.splitlines():
        t = line.split()
        if len(t) >= 2 and t[0].lower() == ".subckt" and t[1] == name:
            return t[2:]
    raise LatchshiftError(f"{netlist}: no .subckt {name}")


def port_nets(netlist: Path, reverse_selects: bool = False) -> list[str]:
    """Nets for the extracted macro's ports, in its order. reverse_selects: the damaged copy, its
    select inputs taken in reversed order (I0 <-> I3, I1 <-> I2)."""
    got = subckt_ports(netlist, TOP)
    want = set(ports()) | {"VDDH", "VDDL", "VSS"}
    if set(got) != want:
        raise LatchshiftError(f"{netlist}: ports {sorted(got)}, expected {sorted(want)}")
    swap = {f"I{i}": f"I{3 - i}" for i in range(4)} if reverse_selects else {}
    return [swap.get(p, p) for p in got]


def truth_run(name: str, word: int, corner: str, netlist: Path, d: Path, expected: list[int],
              reverse_selects: bool = False, step_ps: float | None = None) -> dict:
    """One transient: configuration word on M0..M15 (DC, VDDH levels), every code on I0..I3 (VDDL
    levels); Y sampled before each next code and judged against expected with the template's swing. step_ps:
    the largest step (default the table's tstep_ps; tests compare it with tstep_ref_ps)."""
    t, s = template(), settings()
    cn = t["corners"][corner]
    period, slew = s["period_ns"] * 1e-9, s["slew_ps"] * 1e-12
    seq = codes()
    sources = [(p, "DC", cn["vddh"] if word >> k & 1 else 0.0) for k, p in enumerate(CONFIG_PINS)]
    for i, p in enumerate(SELECTS):
        pts, prev = [], None
        for n, code in enumerate(seq):
            level = cn["vddl"] if code >> i & 1 else 0.0
            if prev is None:
                pts.append(f"0 {level}")
            elif level != prev:
                pts += [f"{n * period:.6g} {prev}", f"{n * period + slew:.6g} {level}"]
            prev = level
        sources.append((p, "PWL", " ".join(pts)))
    samples = [(f"y{n}", f"{(n + 1) * period - s['sample_ns'] * 1e-9:.6g}") for n in range(len(seq))]
    d.mkdir(parents=True, exist_ok=True)
    deck = render("lut_truth.spice.j2", d / f"{name}_{corner}.spice", title=f"{TOP} {name} {corner}",
                  modellib=model_lib(cn["model"]), model=cn["model"], netlist=netlist, temp=cn["temp"], vddh=cn["vddh"],
                  vddl=cn["vddl"], sources=sources, load=f"{s['load_ff']}f", top=TOP,
                  ports=port_nets(netlist, reverse_selects), step=f"{step_ps or s['tstep_ps']}p",
                  tstop=f"{len(seq) * period:.6g}", samples=samples)
    log = run(["ngspice", "-b", str(deck)], d, d / f"{name}_{corner}.log", f"{TOP}: {name} {corner}")
    from .simulate import measures
    m = measures(log)
    swing = t["checks"]["vddl_swing"]
    vdd = cn["vddl"]
    got, wrong = [], []
    for n, code in enumerate(seq):
        key = f"y{n}"
        if key not in m:
            raise LatchshiftError(f"{TOP}: {name} {corner}: no measurement {key} ({d / f'{name}_{corner}.log'})")
        v = m[key]
        got.append(v)
        ok = v >= swing * vdd if expected[n] else v <= (1 - swing) * vdd
        if not ok:
            wrong.append(f"code {code:04b}: Y={v:.3f} V, want {expected[n]}")
    hi = [v for v, e in zip(got, expected) if e]
    lo = [v for v, e in zip(got, expected) if not e]
    return {"name": name, "word": word, "corner": corner, "ok": not wrong, "wrong": wrong,
            "high_min": min(hi) if hi else None, "low_max": max(lo) if lo else None, "vddl": vdd, "samples": got}


def check(corner: str, out: Path | None = None, reverse_selects: bool = False, cases: Path = CASES,
          jobs: int | None = None) -> list[dict]:
    """Every configuration of cases on the extracted macro at corner, against the Verilog model."""
    if corner not in template()["corners"]:
        raise LatchshiftError(f"unknown corner '{corner}' (known: {', '.join(template()['corners'])})")
    for t in ("ngspice", "iverilog", "vvp"):
        tool(t)
    res = built(out)
    netlist = Path(res["pex_netlist"])
    if not netlist.is_file():
        raise LatchshiftError(f"{netlist}: extracted LUT netlist missing (run: python -m latchshift.lut run)")
    cfgs = read_cases(cases)
    d = (Path(out) if out else WORK) / (f"check_{corner}" + ("_reversed" if reverse_selects else ""))
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    table = model_table([w for _, w in cfgs], d / "model")
    with ThreadPoolExecutor(jobs or os.cpu_count() or 1) as ex:
        futs = [ex.submit(truth_run, n, w, corner, netlist, d, table[i], reverse_selects)
                for i, (n, w) in enumerate(cfgs)]
        return [f.result() for f in futs]


# ----- bench: ours beside a LUT4 of the kit's mux4_1 ------------------------------------------------
KIT_MUX = "sky130_fd_sc_hd__mux4_1"
BENCH_WORD = 0x6996          # XOR4: every single select edge flips Y


def kit_lut_instances(supply: str) -> list[str]:
    """A LUT4 as the kit builds one from mux4_1 (X = A[{S1, S0}]): four leaves on I0 / I1 over the bits,
    a root on I2 / I3 over the leaves. Port order of the kit's subcircuit: A0 A1 A2 A3 S0 S1 VGND VNB
    VPB VPWR X."""
    lines = []
    for j in range(4):
        a = " ".join(f"M{4 * j + k}" for k in range(4))
        lines.append(f"XK{j} {a} I0 I1 VSS VSS {supply} {supply} leaf{j} {KIT_MUX}")
    lines.append(f"XKR leaf0 leaf1 leaf2 leaf3 I2 I3 VSS VSS {supply} {supply} Y {KIT_MUX}")
    return lines


def bench_run(tag: str, corner: str, netlist: Path, instances_: list[str], vsel: str, vcfg: str,
              d: Path) -> dict:
    """One transient: XOR4 configuration, each select raised and lowered in turn (the others low);
    delay select 50 % -> Y 50 % per edge, supply energy per select edge, leakage before the first edge."""
    t, s = template(), settings()
    cn = t["corners"][corner]
    P, slew = s["bench_period_ns"] * 1e-9, s["slew_ps"] * 1e-12
    vin, vc = cn[vsel], cn[vcfg]
    vout = cn["vddl"] if vsel == "vddl" else cn["vddh"]
    sources = [(p, "DC", vc if BENCH_WORD >> k & 1 else 0.0) for k, p in enumerate(CONFIG_PINS)]
    delays, windows, samples = [], [], []
    for i, sel in enumerate(SELECTS):
        up, down = (2 * i + 1) * P, (2 * i + 2) * P
        sources.append((sel, "PWL", f"0 0 {up:.6g} 0 {up + slew:.6g} {vin} {down:.6g} {vin} {down + slew:.6g} 0"))
        delays += [(f"d{i}r", sel, "RISE", f"{up - P / 4:.6g}"), (f"d{i}f", sel, "FALL", f"{down - P / 4:.6g}")]
        windows.append((f"e{i}", f"{up - P / 8:.6g}", f"{down + P - P / 8:.6g}", sel))
        samples += [(f"y{i}h", f"{down - P / 8:.6g}"), (f"y{i}l", f"{down + P - P / 8:.6g}")]
    windows.append(("leak", f"{P / 2:.6g}", f"{P - P / 8:.6g}", None))
    tstop = 9 * P
    deck = render("lut_bench.spice.j2", d / f"bench_{tag}_{corner}.spice", title=f"{tag} LUT4", corner=corner,
                  modellib=model_lib(cn["model"]), model=cn["model"], netlist=netlist, temp=cn["temp"], vddh=cn["vddh"],
                  vddl=cn["vddl"], sources=sources, load=f"{s['load_ff']}f", instances=instances_,
                  selects=SELECTS, step=f"{s['bench_tstep_ps']}p", tstop=f"{tstop:.6g}", delays=delays,
                  windows=windows, samples=samples, vin=vin, vout=vout)
    log = run(["ngspice", "-b", str(deck)], d, d / f"bench_{tag}_{corner}.log", f"{TOP}: bench {tag} {corner}")
    from .simulate import measures
    m = measures(log)

    def get(k):
        if k not in m:
            raise LatchshiftError(f"{TOP}: bench {tag} {corner}: no {k} ({d / f'bench_{tag}_{corner}.log'})")
        return m[k]
    swing = t["checks"]["vddl_swing"]
    for i in range(4):   # the bench measures a LUT that works: Y high after each rise, low after each fall
        if not (get(f"y{i}h") >= swing * vout and get(f"y{i}l") <= (1 - swing) * vout):
            raise LatchshiftError(f"{TOP}: bench {tag} {corner}: Y does not follow I{i} under XOR4 "
                                  f"({get(f'y{i}h'):.3f} / {get(f'y{i}l'):.3f} V)")
    out = {"tag": tag, "corner": corner, "vout": vout}
    for i in range(4):
        out[f"d{i}r"], out[f"d{i}f"] = get(f"d{i}r"), get(f"d{i}f")
        # charge drawn (the sources' currents are negative when they deliver) times each supply's voltage,
        # over one rise and one fall of the select: half of it per evaluation
        out[f"e{i}"] = -(get(f"e{i}_qh") * cn["vddh"] + get(f"e{i}_ql") * cn["vddl"]) / 2
        out[f"s{i}"] = get(f"e{i}_src") / 2      # energy the select source delivers into the input pin
    span = P - P / 8 - P / 2
    out["leak_w"] = -(get("leak_qh") * cn["vddh"] + get("leak_ql") * cn["vddl"]) / span
    return out


def bench(out: Path | None = None) -> dict:
    from . import bench_kit
    res = built(out)
    d = (Path(out) if out else WORK) / "bench"
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    netlist = Path(res["pex_netlist"])
    ours = [f"XLUT {' '.join(port_nets(netlist))} {TOP}"]
    # ours as drawn in the CDL (the LVS reference): no wires, no diffusion areas, as the kit's netlist
    sch = (Path(out) if out else WORK) / "lvs" / f"{TOP}.ref.spice"
    ours_sch = [f"XLUT {' '.join(ports())} VDDH VDDL VSS {TOP}"]
    jobs = []
    for corner in template()["corners"]:
        jobs += [("ours", corner, netlist, ours, "vddl", "vddh"),
                 ("ours_sch", corner, sch, ours_sch, "vddl", "vddh"),
                 ("kit_vddl", corner, bench_kit.kit_spice(), kit_lut_instances("VDDL"), "vddl", "vddl"),
                 ("kit_vddh", corner, bench_kit.kit_spice(), kit_lut_instances("VDDH"), "vddh", "vddh")]
    with ThreadPoolExecutor(len(jobs)) as ex:
        runs = list(ex.map(lambda j: bench_run(*j, d), jobs))
    t = template()
    H = t["row"]["height"]
    by = res["facts"]["by_master"]
    from . import layout
    cell_area = sum(layout.canvas(cells.get(m)).width * H * n for m, n in by.items()
                    if cells.get(m).kind not in ("tap", "fill"))
    rows = res["facts"]["rows"]
    core = sum(n * step * H for _, _, _, n, step in rows)
    return {"runs": runs, "ours_cell_area": cell_area, "ours_core_area": core,
            "ours_die": res["facts"]["die_um"], "kit_area": 5 * bench_kit.kit_area("mux4_1"),
            "build": {k: res[k] for k in ("router_violations", "drc_magic", "drc_klayout", "lvs", "times_s")}}


def write_report(out: Path | None = None, dest: Path = REPORT) -> str:
    res = ensure_built(out)
    b = bench(out)
    t, s = template(), settings()
    ps = lambda v: f"{v * 1e12:.0f}"
    designs = {
        "ours": "the routed `lut4l` macro, Magic-extracted with parasitic capacitance (wires and diffusion areas)",
        "ours_sch": "the same LUT from its LVS reference netlist (the cells' hand-written CDL): no wires, no "
                    "diffusion areas, as the kit's netlist",
        "kit_vddl": f"five `{KIT_MUX}` on VDDL (supply, nwell, bits and selects at VDDL): the same supply as ours",
        "kit_vddh": f"five `{KIT_MUX}` on VDDH (bits and selects at VDDH): the conventional single-supply LUT",
    }
    lines = [
        "# LUT4 on VDDL beside a LUT4 of the kit's mux4_1",
        "",
        "Written by `python -m latchshift.lut report` (it builds the macro first if its inputs changed); every",
        "number below is measured by ngspice on one bench (templates/lut_bench.spice.j2), none is edited.",
        "",
        "Designs:",
        "",
    ]
    lines += [f"- **{k}**: {v};" for k, v in designs.items()]
    sel = "; ".join(f"I{i}: {n} / {tt}" for i, (n, tt) in enumerate(SEL_DRIVER))
    lines += [
        "",
        f"Our LUT (Y = lut_init[{{I3, I2, I1, I0}}], bit k on pin Mk): each VDDH configuration bit enters the "
        f"VDDL domain through a {ENTRY} (its PMOS source is VDDL, so the VDDH high only shuts it harder; no "
        f"VDDH level reaches a transmission gate); a tree of 15 {MUX} with I0 at the 8 leaves, I1 at level 2, "
        f"I2 at level 3 and I3 at the root; a {MID} after level 2 (drive and bit polarity); {OUT} onto Y. "
        f"Each select is made in both polarities by two VDDL inverters, SiN = !Ii and SiT = !SiN ({sel}).",
        "",
        f"Ours: configuration bits M0..M15 at VDDH levels (as the VDDH configuration latches deliver them), "
        "selects I0..I3 and Y at VDDL levels. The kit LUT: four leaf mux4_1 on I0 / I1 over the bits, a root "
        f"mux4_1 on I2 / I3 over the leaves (X = A[{{S1, S0}}]), from the kit's transistor netlist in PDK_ROOT "
        "(included at run time, never copied), which carries no wire and no diffusion capacitance: compare "
        "**ours_sch** with the kit for the circuit, **ours** for what the routed macro costs.",
        "",
        f"Bench: configuration XOR4 (lut_init = {BENCH_WORD:04x}), so that every select edge flips Y; each "
        f"select is raised and lowered in turn with the others low, {s['bench_period_ns']:g} ns apart; input "
        f"ramps {s['slew_ps']} ps, Y load {s['load_ff']} fF. Delay: select at 50 % to Y at 50 % of its supply. "
        "Energy per evaluation: the energy drawn from VDDH and VDDL over one rise and one fall of the select "
        "(Y toggling each time), halved; in brackets the energy the select's source puts into the input pin. "
        "Leakage: supply power with all selects low, before the first edge. XOR4 makes every node of the "
        "tree under the toggled select switch: the energy is the worst case over configurations.",
        "",
        "| corner | design | I0 rise / fall ps | I1 rise / fall ps | I2 rise / fall ps | I3 rise / fall ps "
        "| energy per evaluation fJ, I0 / I1 / I2 / I3 (select source) | leakage nW |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for r in b["runs"]:
        lines.append(f"| {r['corner']} | {r['tag']} | " + " | ".join(
            f"{ps(r[f'd{i}r'])} / {ps(r[f'd{i}f'])}" for i in range(4)) + " | "
            + " / ".join(f"{r[f'e{i}'] * 1e15:.1f}" for i in range(4))
            + " (" + " / ".join(f"{r[f's{i}'] * 1e15:.1f}" for i in range(4)) + f") | {r['leak_w'] * 1e9:.2f} |")
    dl = lambda r: sum(r[f"d{i}{e}"] for i in range(4) for e in "rf") / 8
    en = lambda r: sum(r[f"e{i}"] + r[f"s{i}"] for i in range(4)) / 4
    lines += ["", "Ratios (delay: mean over the 8 select edges; energy: mean over the 4 selects, source included):",
              "", "| corner | ratio | delay | energy | leakage |", "|---|---|---|---|---|"]
    for corner in t["corners"]:
        run_ = {r["tag"]: r for r in b["runs"] if r["corner"] == corner}
        for a, k in (("ours_sch", "kit_vddl"), ("ours_sch", "kit_vddh"), ("ours", "kit_vddl"),
                     ("ours", "kit_vddh"), ("ours", "ours_sch")):
            lines.append(f"| {corner} | {a} / {k} | {dl(run_[a]) / dl(run_[k]):.2f} | "
                         f"{en(run_[a]) / en(run_[k]):.2f} | {run_[a]['leak_w'] / run_[k]['leak_w']:.2f} |")
    n_inst = sum(1 for _ in instances())
    lines += ["", "Area and build:", "",
              f"- ours: {n_inst} cells ({', '.join(f'{c} x{n}' for c, n in sorted(_counts().items()))}), "
              f"{b['ours_cell_area']:.1f} um2 of cell area; placed by OpenROAD in a core of "
              f"{b['ours_core_area']:.1f} um2 with taps and fill (target utilization {s['utilization']} %); die "
              f"{b['ours_die'][0]:.2f} x {b['ours_die'][1]:.2f} um with its pin margin;",
              f"- kit: 5 x {KIT_MUX} = {b['kit_area']:.1f} um2 of cell area (nothing converts the VDDH bits, no "
              "taps, no routing);",
              f"- the macro: detailed-router violations {res['router_violations']}, Magic DRC (full) "
              f"{res['drc_magic']['count']} errors, KLayout sky130A_mr.drc {res['drc_klayout']['count']} errors, "
              f"netgen LVS against the cells' CDL: {res['lvs']['verdict']} (build {res['times_s']['total']} s).",
              ""]
    text = "\n".join(lines)
    dest.parent.mkdir(parents=True, exist_ok=True)
    dest.write_text(text)
    return text


def _counts() -> dict:
    out: dict[str, int] = {}
    for c, _, _ in instances():
        out[c] = out.get(c, 0) + 1
    return out


# ----- command line --------------------------------------------------------------------------------
def main(argv: list[str]) -> int:
    usage = "usage: python -m latchshift.lut cases | run | check tt|ss | report"
    try:
        if argv == ["cases"]:
            print(f"wrote {write_cases()}")
        elif argv == ["run"]:
            r = ensure_built()
            say(f"{'pass' if r['ok'] else 'FAIL'}: router violations {r['router_violations']}, Magic DRC "
                f"{r['drc_magic']['count']}, KLayout DRC {r['drc_klayout']['count']}, LVS: {r['lvs']['verdict']} "
                f"({r['times_s']['total']} s)")
            return 0 if r["ok"] else 1
        elif len(argv) == 2 and argv[0] == "check":
            results = check(argv[1])
            for r in results:
                say(f"{r['name']} {r['word']:04x} {r['corner']}: {'pass' if r['ok'] else 'FAIL'}: low max "
                    f"{r['low_max']}, high min {r['high_min']} of {r['vddl']} V" + (f"; {r['wrong'][:3]}" if r['wrong'] else ""))
            return 0 if all(r["ok"] for r in results) else 1
        elif argv == ["report"]:
            print(write_report())
        else:
            print(usage, file=sys.stderr)
            return 2
    except LatchshiftError as e:
        print(f"latchshift: error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
