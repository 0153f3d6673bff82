"""The one list of figures not yet met: every row whose status is 'unmet' in a '## Goals' table of a
committed report (reports/*.md). make test prints it at its end; no release while it holds a row.

    python -m latchshift.unmet        # prints the list (exit 0 either way: a goal is not a gate)
"""
from __future__ import annotations

import sys
from pathlib import Path

from .config import ROOT

REPORTS = ROOT / "reports"


def rows(reports: Path = REPORTS) -> list[str]:
    """'report: goal target: measured' for each unmet row of every report's Goals table."""
    out = []
    for p in sorted(reports.glob("*.md")):
        in_goals = False
        for line in p.read_text().splitlines():
            if line.startswith("## "):
                in_goals = line.strip() == "## Goals"
                continue
            if not in_goals or not line.startswith("|"):
                continue
            cells = [c.strip() for c in line.strip().strip("|").split("|")]
            if len(cells) == 4 and cells[3] == "unmet":
                out.append(f"{p.relative_to(ROOT)}: {cells[0]} {cells[1]}: {cells[2]}")
    return out


def main(argv: list[str]) -> int:
    if argv:
        print("usage: python -m latchshift.unmet", file=sys.stderr)
        return 2
    r = rows()
    print(f"Unmet figures: {len(r)}" + "".join(f"\n- {x}" for x in r))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
