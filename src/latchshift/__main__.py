"""latchshift command line: python -m latchshift {list,gds,check,summary} ..."""
from __future__ import annotations

import sys
from pathlib import Path

from .config import LatchshiftError

USAGE = """usage: python -m latchshift list
       python -m latchshift gds CELL OUT.gds
       python -m latchshift check CELL CHECK
       python -m latchshift summary"""


def main(argv: list[str]) -> int:
    from . import cells, checks, layout
    if not argv:
        print(USAGE, file=sys.stderr)
        return 2
    cmd, args = argv[0], argv[1:]
    try:
        if cmd == "list" and not args:
            print("\n".join(cells.names()))
        elif cmd == "gds" and len(args) == 2:
            c = cells.get(args[0])
            c.netlist()              # a malformed CDL stops the build before anything is written
            print(f"[{c.name}] layout -> {args[1]}", flush=True)
            Path(args[1]).parent.mkdir(parents=True, exist_ok=True)
            layout.write_gds(c, args[1])
        elif cmd == "check" and len(args) == 2:
            print(f"[{args[0]}] {args[1]} ...", flush=True)
            res = checks.run(*args)
            print(res.line(), flush=True)
            return 0 if res.ok else 1
        elif cmd == "summary" and not args:
            print(checks.summary())
        else:
            print(USAGE, file=sys.stderr)
            return 2
    except LatchshiftError as e:
        print(f"latchshift: error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
