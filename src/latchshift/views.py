"""Library views: python -m latchshift.views {lef,liberty,datasheets,check} ...

  lef                              every LEF view (latchshift.lef.write_all)
  liberty [--out DIR] [--jobs N]   characterise (cached under build/char_cache/) and write one Liberty
                                   per corner into DIR (default lib/)
  datasheets                       cells/<cell>/<cell>_datasheet.md from lib/, pictures into build/
  check [--lib DIR]                re-simulate one arc per cell and corner off the grid (and bisect the
                                   latch's setup, hold and width again off their grid) against DIR's
                                   Liberty (default lib/): exit 1 if any value is off by more than the
                                   template's resim_tolerance
"""
from __future__ import annotations

import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .config import LatchshiftError, template


def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog="python -m latchshift.views", description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    sub.add_parser("lef")
    lp = sub.add_parser("liberty")
    lp.add_argument("--out", default=None)
    lp.add_argument("--jobs", type=int, default=None)
    sub.add_parser("datasheets")
    cp = sub.add_parser("check")
    cp.add_argument("--lib", default=None)
    try:
        a = ap.parse_args(argv)
    except SystemExit as e:
        return 2 if e.code else 0
    t0 = time.monotonic()
    try:
        if a.cmd == "lef":
            from . import lef
            lef.write_all()
            return 0
        from . import cells, datasheet, liberty
        if a.cmd == "liberty":
            liberty.generate(Path(a.out) if a.out else liberty.LIB_DIR, jobs=a.jobs)
        elif a.cmd == "datasheets":
            for p in datasheet.write_all():
                print(f"[datasheet] {p}", flush=True)
        else:
            from .characterise import method, timed_cells
            folder = Path(a.lib) if a.lib else liberty.LIB_DIR
            jobs = [(liberty.resim_check, liberty.lib_path(c, folder), n, c) for c in template()["corners"]
                    for n in timed_cells()]
            jobs += [(liberty.constraint_check, liberty.lib_path(c, folder), n, c) for c in template()["corners"]
                     for n in timed_cells() if method(cells.get(n)) == "latch"]
            for _, p, _, _ in jobs:
                liberty.parse(p)
            bad = 0
            with ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as ex:
                for (_, p, n, c), rows in zip(jobs, ex.map(lambda j: j[0](*j[1:]), jobs)):
                    for k, want, got, ok in rows:
                        bad += not ok
                        print(f"[{n} {c}] {k}: table {want:.4g} ns, simulated {got:.4g} ns: "
                              f"{'ok' if ok else 'FAIL'}", flush=True)
            if bad:
                print(f"latchshift: {bad} re-simulated values off the Liberty tables", file=sys.stderr)
                return 1
    except LatchshiftError as e:
        print(f"latchshift: error: {e}", file=sys.stderr)
        return 2
    print(f"latchshift.views {a.cmd}: {time.monotonic() - t0:.1f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
