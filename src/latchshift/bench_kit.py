"""Our inverters and buffers beside the kit's sky130_fd_sc_hd cells, measured in one ngspice run each.

Ours: Magic-extracted with parasitic capacitance. The kit's: its published transistor netlist from
PDK_ROOT (used as an instance, never copied; no layout parasitics, which favours the kit).
Writes reports/compare_kit.md. Run: python -m latchshift.bench_kit
"""
from __future__ import annotations

import re
import sys

from . import cells, layout
from .config import ROOT, LatchshiftError, cell_build, model_lib, pdk_root, template
from .simulate import port_map
from .tools import render, run, workdir
from .verify import cell_gds, extract

PAIRS = [("lsc_inv_1", "inv_1"), ("lsc_inv_2", "inv_2"), ("lsc_inv_4", "inv_4"),
         ("lsc_buf_1", "buf_1"), ("lsc_buf_2", "buf_2"), ("lsc_buf_4", "buf_4"),
         ("lsc_invl_1", "inv_1"), ("lsc_invl_2", "inv_2"), ("lsc_invl_4", "inv_4"),
         ("lsc_bufl_1", "buf_1"), ("lsc_bufl_2", "buf_2"), ("lsc_bufl_4", "buf_4")]
LOAD = "10f"
SLEW = 50e-12
KIT_H = 2.72


def kit_spice():
    return pdk_root() / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"


def kit_area(name: str) -> float:
    lef = pdk_root() / "libs.ref" / "sky130_fd_sc_hd" / "lef" / "sky130_fd_sc_hd.lef"
    m = re.search(rf"MACRO sky130_fd_sc_hd__{name}\n.*?SIZE ([0-9.]+) BY ([0-9.]+)", lef.read_text(), re.S)
    if not m:
        raise LatchshiftError(f"bench_kit: no sky130_fd_sc_hd__{name} in {lef}")
    return float(m.group(1)) * float(m.group(2))


def kit_ports(name: str, supply: str) -> list[str]:
    text = kit_spice().read_text()
    m = re.search(rf"^\.subckt sky130_fd_sc_hd__{name} (.*)$", text, re.M)
    if not m:
        raise LatchshiftError(f"bench_kit: no subckt sky130_fd_sc_hd__{name}")
    conn = {"A": "A", "X": "Y", "Y": "Y", "VGND": "VSS", "VNB": "VSS", "VPB": supply, "VPWR": supply}
    return [conn[p] for p in m.group(1).split()]


def sim(d, tag, corner, netlist, subckt, ports, supply, buffer) -> dict:
    cn = template()["corners"][corner]
    v = cn["vddl"] if supply == "VDDL" else cn["vddh"]
    deck = render("bench_kit.spice.j2", d / f"{tag}_{corner}.spice", title=f"{subckt} ({tag})", corner=corner,
                  modellib=model_lib(cn["model"]), model=cn["model"], netlist=netlist, temp=cn["temp"], vddh=cn["vddh"],
                  vddl=cn["vddl"], slew=SLEW, vin=v, vout=v, load=LOAD, ports=ports, subckt=subckt,
                  buffer=buffer, supply_source="VL" if supply == "VDDL" else "VH")
    log = run(["ngspice", "-b", str(deck)], d, d / f"{tag}_{corner}.log", f"{subckt}: kit bench")
    out = {}
    for key in ("trise", "tfall", "energy"):
        m = re.search(rf"^\s*{key}\s*=\s*([-+0-9.eE]+)", log, re.M)
        if not m:
            raise LatchshiftError(f"{subckt}: kit bench: no {key} in {d / f'{tag}_{corner}.log'}")
        out[key] = float(m.group(1))
    return out


def main() -> int:
    rows = []
    H = template()["row"]["height"]
    for ours, kit in PAIRS:
        c = cells.get(ours)
        d = workdir(cell_build(ours), "bench_kit")
        _, net = extract(cell_gds(ours, d), ours, d, f"{ours}: kit bench")
        area = layout.canvas(c).width * H
        buffer = c.kind == "buf"
        for corner in template()["corners"]:
            a = sim(d, "ours", corner, net, ours, port_map(c, net), c.supply, buffer)
            b = sim(d, "kit", corner, kit_spice(), f"sky130_fd_sc_hd__{kit}", kit_ports(kit, c.supply), c.supply,
                    buffer)
            rows.append((ours, kit, corner, c.supply, area, kit_area(kit), a, b))
            print(f"[{ours}] {corner}: ours {a} kit {b}", flush=True)
    lines = ["# Our cells beside the kit's (one bench, one run per pair)", "",
             f"Input ramp {SLEW * 1e12:.0f} ps, {LOAD} load, delays 50 %-50 %, energy drawn from the cell's supply "
             "over one rise and one fall of the input. Ours: Magic-extracted with parasitic capacitance; kit: "
             "sky130_fd_sc_hd transistor netlist from PDK_ROOT (no layout parasitics). VDDL cells are compared "
             "with the kit cell run on the same VDDL supply. Regenerate: `.venv/bin/python -m latchshift.bench_kit`.",
             "", "| ours | kit | corner | supply | area um^2 (ours/kit) | delay after A rises, ps (ours/kit) | delay after A falls, ps (ours/kit) "
             "| energy fJ (ours/kit) |", "|---|---|---|---|---|---|---|---|"]
    for ours, kit, corner, sup, aa, ka, a, b in rows:
        lines.append(f"| {ours} | hd {kit} | {corner} | {sup} | {aa:.2f} / {ka:.2f} = {aa / ka:.2f} | "
                     f"{a['trise'] * 1e12:.0f} / {b['trise'] * 1e12:.0f} = {a['trise'] / b['trise']:.2f} | "
                     f"{a['tfall'] * 1e12:.0f} / {b['tfall'] * 1e12:.0f} = {a['tfall'] / b['tfall']:.2f} | "
                     f"{a['energy'] * 1e15:.1f} / {b['energy'] * 1e15:.1f} = {a['energy'] / b['energy']:.2f} |")
    (ROOT / "reports" / "compare_kit.md").write_text("\n".join(lines) + "\n")
    print("wrote reports/compare_kit.md")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except LatchshiftError as e:
        print(f"latchshift: error: {e}", file=sys.stderr)
        sys.exit(2)
