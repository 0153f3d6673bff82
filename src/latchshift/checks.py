"""The per-cell checks by name, run with a clean work folder and a one-line result."""
from __future__ import annotations

import json
import shutil

from . import cells
from .config import BUILD, LatchshiftError, cell_build, pdk_root, tool

CHECKS = {
    "drc_magic_taps": ("magic",), "drc_magic_array": ("magic",),
    "drc_klayout_taps": ("klayout",), "drc_klayout_array": ("klayout",),
    "lvs": ("magic", "netgen"),
    "sim_tt": ("magic", "ngspice", "iverilog", "vvp"), "sim_ss": ("magic", "ngspice", "iverilog", "vvp"),
}


def run(cell: str, check: str, done=None):
    """The check's result, recorded for the summary. done: a Result already measured for this cell and check
    (the KLayout checks of every cell run as one batch, verify.drc_klayout_contexts)."""
    from . import simulate, verify
    cells.get(cell)
    if check not in CHECKS:
        raise LatchshiftError(f"unknown check '{check}' (known: {', '.join(CHECKS)})")
    pdk_root()
    for t in CHECKS[check]:
        tool(t)
    try:
        if done is not None:
            if (done.cell, done.check) != (cell, check):
                raise LatchshiftError(f"{cell}: {check}: given the result of {done.cell}: {done.check}")
            res = done
        elif check.startswith("drc_"):
            _, deck, context = check.split("_")
            res = verify.drc(cell, deck, context)
        elif check == "lvs":
            res = verify.lvs(cell)
        else:
            res = simulate.simulate(cell, check.split("_")[1])
    except LatchshiftError:
        shutil.rmtree(cell_build(cell) / check, ignore_errors=True)
        raise
    out = BUILD / "results"
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{cell}.{check}.json").write_text(json.dumps(
        {"cell": cell, "check": check, "ok": res.ok, "summary": res.summary, "report": str(res.report)}))
    return res


def summary() -> str:
    """One screen: cells x checks from the results of the last run."""
    res = {}
    for p in sorted((BUILD / "results").glob("*.json")):
        r = json.loads(p.read_text())
        res[(r["cell"], r["check"])] = r["ok"]
    names = cells.names()
    short = {c: c.replace("drc_", "").replace("klayout", "kl").replace("magic", "mg") for c in CHECKS}
    lines = [f"{'cell':<14}" + "".join(f"{short[c]:>10}" for c in CHECKS)]
    for n in names:
        lines.append(f"{n:<14}" + "".join(
            f"{({True: 'pass', False: 'FAIL', None: '-'})[res.get((n, c))]:>10}" for c in CHECKS))
    dmg = [json.loads(p.read_text()) for p in sorted((BUILD / "results" / "damaged").glob("*.json"))]
    if dmg:
        missed = [r["test"] for r in dmg if not r["caught"]]
        lines.append(f"damaged copies caught: {len(dmg) - len(missed)} of {len(dmg)}"
                     + ("" if not missed else "; NOT caught: " + ", ".join(missed)))
    return "\n".join(lines)
