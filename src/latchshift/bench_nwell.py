"""Measure what biasing the nwell of a VDDL cell at VDDH (our choice) costs and saves, against VDDL.

Writes reports/nwell_bias.md: lsc_invl_1 extracted with parasitics, 10 fF load, tt and ss.
Run: python -m latchshift.bench_nwell
"""
from __future__ import annotations

import re
import sys

from . import cells
from .config import ROOT, cell_build, model_lib, template
from .simulate import port_map
from .tools import render, run, workdir
from .verify import cell_gds, extract, subckt_ports

CELL = "lsc_invl_1"
LOAD = "10f"
SLEW = 50e-12


def measure(corner: str, bias: str, netlist, d) -> dict:
    cn = template()["corners"][corner]
    # the extracted ports, with the nwell (VPB) tied to the supply under study
    ports = [bias if p == "VPB" else n
             for p, n in zip(subckt_ports(netlist, CELL), port_map(cells.get(CELL), netlist))]
    deck = render("bench_nwell.spice.j2", d / f"{corner}_{bias}.spice", cell=CELL, bias=bias, corner=corner,
                  modellib=model_lib(cn["model"]), model=cn["model"], netlist=netlist, temp=cn["temp"], vddh=cn["vddh"],
                  vddl=cn["vddl"], slew=SLEW, load=LOAD, ports=ports)
    log = run(["ngspice", "-b", str(deck)], d, d / f"{corner}_{bias}.log", f"{CELL}: nwell bench")
    out = {}
    for key in ("tphl", "tplh", "ileak_a1", "ileak_a0"):
        m = re.search(rf"^\s*{key}\s*=\s*([-+0-9.eE]+)", log, re.M)
        if not m:
            raise SystemExit(f"{CELL}: nwell bench: no {key} in {d / f'{corner}_{bias}.log'}")
        out[key] = float(m.group(1))
    return out


def main() -> int:
    d = workdir(cell_build(CELL), "bench_nwell")
    gds = cell_gds(CELL, d)
    _, netlist = extract(gds, CELL, d, f"{CELL}: nwell bench")
    rows = []
    for corner in template()["corners"]:
        res = {b: measure(corner, b, netlist, d) for b in ("VDDH", "VDDL")}
        rows.append((corner, res))
        print(f"[{CELL}] {corner}: {res}", flush=True)
    lines = [
        "# Nwell bias of VDDL cells: measured",
        "",
        f"`{CELL}` (VDDL inverter), Magic-extracted with parasitic capacitance, {LOAD} load, "
        f"{SLEW * 1e12:.0f} ps input ramp 0..VDDL, ngspice. Nwell (VPB) at VDDH (the library's choice) "
        "against VDDL. Leakage is the current drawn from VDDL at DC.",
        "Regenerate: `.venv/bin/python -m latchshift.bench_nwell`.",
        "",
        "| corner | nwell | tpHL (ps) | tpLH (ps) | VDDL leakage, A high (pA) | VDDL leakage, A low (pA) |",
        "|---|---|---|---|---|---|",
    ]
    for corner, res in rows:
        for b in ("VDDH", "VDDL"):
            r = res[b]
            lines.append(f"| {corner} | {b} | {r['tphl'] * 1e12:.1f} | {r['tplh'] * 1e12:.1f} | "
                         f"{r['ileak_a1'] * 1e12:.1f} | {r['ileak_a0'] * 1e12:.1f} |")
    lines.append("")
    for corner, res in rows:
        h, l = res["VDDH"], res["VDDL"]
        lines.append(f"- {corner}: nwell at VDDH makes tpLH {100 * (h['tplh'] / l['tplh'] - 1):+.1f} % and the "
                     f"PMOS-off leakage (A high) {100 * (h['ileak_a1'] / l['ileak_a1'] - 1):+.1f} % "
                     "relative to an nwell at VDDL.")
    (ROOT / "reports").mkdir(exist_ok=True)
    (ROOT / "reports" / "nwell_bias.md").write_text("\n".join(lines) + "\n")
    print("wrote reports/nwell_bias.md")
    return 0


if __name__ == "__main__":
    sys.exit(main())
