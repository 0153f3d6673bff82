"""The CPU cost of the check: a record of every build step, test and tool process, and its report.

The record (build/cost/, JSON lines, appended by every process of a run):
- steps.jsonl: one line per `make` step (written by `python3 src/latchshift/cost.py step NAME -- CMD...`, which
  the Makefile puts in front of each recipe): user + sys CPU of the step and every child it waited for;
- tests.jsonl: one line per test (tests/conftest.py): CPU of the test worker and of its children during the test
  (set-up of a shared fixture counts in the first test that needs it);
- tools.jsonl: one line per EDA tool process (latchshift.tools.run): tool, CPU of the process and its threads,
  start and end time, the step or test it ran under.

`python -m latchshift.cost report` turns the record into reports/ci_cost.md and appends the run to
reports/ci_cost.json (the runs before it stay beside it). This file uses the standard library only: the
Makefile runs it with the system Python before the venv exists.
"""
from __future__ import annotations

import json
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CTX = "LATCHSHIFT_COST_CTX"          # the step or test a process runs under, inherited by its children
TOOLS = ("ngspice", "magic", "netgen", "openroad", "klayout", "iverilog", "vvp", "sta", "yosys", "lclayout")


def cost_dir() -> Path:
    build = Path(os.environ.get("LATCHSHIFT_BUILD", ROOT / "build"))
    return Path(os.environ.get("LATCHSHIFT_COST_DIR", build / "cost"))


def append(name: str, row: dict) -> None:
    """One JSON line, appended with a single write (lines from parallel processes never mix)."""
    d = cost_dir()
    try:
        d.mkdir(parents=True, exist_ok=True)
        fd = os.open(d / name, os.O_WRONLY | os.O_APPEND | os.O_CREAT, 0o644)
        try:
            os.write(fd, (json.dumps(row, sort_keys=True) + "\n").encode())
        finally:
            os.close(fd)
    except OSError:           # the record must never fail a run (a read-only build folder, a full disk)
        pass


def log_tool(cmd0: str, usage, t0: float, t1: float, what: str, log: str = "") -> None:
    append("tools.jsonl", dict(tool=Path(cmd0).name, user=round(usage.ru_utime, 3), sys=round(usage.ru_stime, 3),
                               t0=round(t0, 3), t1=round(t1, 3), ctx=os.environ.get(CTX, ""), what=what, log=log,
                               maxrss_mb=round(usage.ru_maxrss / 1024, 1)))


def usage_now() -> tuple[float, float]:
    """CPU seconds of this process (all threads) and of its waited-for children, so far."""
    s, c = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return s.ru_utime + c.ru_utime, s.ru_stime + c.ru_stime


def step(name: str, cmd: list[str]) -> int:
    """Run cmd as the make step `name`; record its CPU (it and every child it waited for) and wall time."""
    env = dict(os.environ)
    env.setdefault(CTX, name)
    t0 = time.time()
    p = subprocess.Popen(cmd, env=env)
    while True:
        try:
            _, status, usage = os.wait4(p.pid, 0)
            break
        except InterruptedError:
            continue
        except KeyboardInterrupt:
            p.terminate()
    t1 = time.time()
    rc = os.waitstatus_to_exitcode(status)
    append("steps.jsonl", dict(step=name, user=round(usage.ru_utime, 3), sys=round(usage.ru_stime, 3),
                               t0=round(t0, 3), t1=round(t1, 3), rc=rc, ncpu=os.cpu_count(),
                               affinity=len(os.sched_getaffinity(0))))
    return rc


# ----- the report ---------------------------------------------------------------------------------
def _read(name: str) -> list[dict]:
    f = cost_dir() / name
    if not f.is_file():
        return []
    rows = []
    for line in f.read_text().splitlines():
        try:
            rows.append(json.loads(line))
        except json.JSONDecodeError:
            continue
    return rows


def _step_group(name: str) -> str:
    return name.split(":")[0]


def _test_file(nodeid: str) -> str:
    return nodeid.split("::")[0]


def peak_concurrency(rows: list[dict]) -> int:
    ev = sorted([(r["t0"], 1) for r in rows] + [(r["t1"], -1) for r in rows], key=lambda e: (e[0], e[1]))
    n = peak = 0
    for _, k in ev:
        n += k
        peak = max(peak, n)
    return peak


def summarise() -> dict:
    """The run's figures from the record: CPU and wall per step, CPU per test file, tool process counts."""
    steps, tests, tools = _read("steps.jsonl"), _read("tests.jsonl"), _read("tools.jsonl")
    if not steps:
        raise SystemExit(f"latchshift: error: no run recorded in {cost_dir()}/steps.jsonl (run make and make test)")
    per_step: dict[str, dict] = {}
    for r in steps:
        g = per_step.setdefault(_step_group(r["step"]), dict(cpu_s=0.0, n=0, t0=r["t0"], t1=r["t1"]))
        g["cpu_s"] += r["user"] + r["sys"]
        g["n"] += 1
        g["t0"], g["t1"] = min(g["t0"], r["t0"]), max(g["t1"], r["t1"])
    for g in per_step.values():
        g["wall_s"] = round(g.pop("t1") - g.pop("t0"), 1)
        g["cpu_s"] = round(g["cpu_s"], 1)
    per_file: dict[str, dict] = {}
    for r in tests:
        f = per_file.setdefault(_test_file(r["test"]), dict(cpu_s=0.0, n=0, wall_s=0.0))
        f["cpu_s"] += r["cpu"]
        f["wall_s"] += r["wall"]
        f["n"] += 1
    for f in per_file.values():
        f["cpu_s"], f["wall_s"] = round(f["cpu_s"], 1), round(f["wall_s"], 1)
    per_tool: dict[str, dict] = {}
    for t in sorted({r["tool"] for r in tools}):
        rows = [r for r in tools if r["tool"] == t]
        per_tool[t] = dict(n=len(rows), cpu_s=round(sum(r["user"] + r["sys"] for r in rows), 1),
                           peak=peak_concurrency(rows),
                           n_build=sum(1 for r in rows if not r["ctx"].startswith("test")),
                           n_test=sum(1 for r in rows if r["ctx"].startswith("test")))
    top = sorted(tests, key=lambda r: -r["cpu"])[:15]
    t0, t1 = min(r["t0"] for r in steps), max(r["t1"] for r in steps)
    return dict(
        date=time.strftime("%Y-%m-%d", time.gmtime(t1)),
        cores=steps[-1].get("affinity") or steps[-1].get("ncpu"),
        cpu_s=round(sum(g["cpu_s"] for g in per_step.values()), 1),
        wall_s=round(t1 - t0, 1),
        steps=per_step, test_files=per_file, tools=per_tool,
        peak_tools=peak_concurrency(tools) if tools else 0,
        top_tests=[dict(test=r["test"], cpu_s=round(r["cpu"], 1), wall_s=round(r["wall"], 1)) for r in top])


def _cm(s: float | None) -> str:
    return "-" if s is None else f"{s / 60:.1f}"


def goals(runs: list[dict], table: dict | None = None) -> list[tuple[str, str, str, str]]:
    """(goal, target, measured, met / unmet) from tech/template.toml's [ci]: the latest run's CPU, the
    latest two-core and eight-core runs' wall time (unmet while no such run is recorded)."""
    if table is None:
        import tomllib
        with open(ROOT / "tech" / "template.toml", "rb") as f:
            table = tomllib.load(f)
    g = table["ci"]
    cur = runs[-1]
    out = [("CPU of the whole check (core-minutes)", f"<= {g['goal_cpu_core_min']}",
            f"{_cm(cur['cpu_s'])} ({cur['label']})",
            "met" if cur["cpu_s"] / 60 <= g["goal_cpu_core_min"] else "unmet")]
    for cores, key in ((2, "goal_wall_min_2_cores"), (8, "goal_wall_min_8_cores")):
        r = next((r for r in reversed(runs) if r["cores"] == cores), None)
        out.append((f"wall time of the whole check on {cores} cores (minutes)", f"<= {g[key]}",
                    f"{_cm(r['wall_s'])} ({r['label']})" if r else f"no {cores}-core run recorded",
                    "met" if r and r["wall_s"] / 60 <= g[key] else "unmet"))
    return out


def render(runs: list[dict], table: dict | None = None) -> str:
    cur = runs[-1]
    shown = runs if len(runs) <= 3 else [runs[0]] + runs[-2:]      # the first run (before) and the latest two
    head = " | ".join(f"{r['label']} ({r['date']}, {r['cores']} cores)" for r in shown)
    sep = "|---" * (len(shown) + 1) + "|"
    out = ["# The check's CPU cost", "",
           "Written by `python -m latchshift.cost report` (`make ci-cost` runs the whole check from an empty build/ "
           "and then this) from the run's record in build/cost/; not edited by hand. CPU is user + sys of every "
           "process (core-minutes); wall in minutes. The first run recorded and the latest two are shown; every run "
           "stays in reports/ci_cost.json.",
           "", "## Total and per step (core-minutes; wall minutes)", "",
           f"| step | {head} |", sep]

    def row(label, get):
        return f"| {label} | " + " | ".join(get(r) for r in shown) + " |"
    out.append(row("**CPU, all steps**", lambda r: f"**{_cm(r['cpu_s'])}**"))
    out.append(row("wall, all steps", lambda r: _cm(r["wall_s"])))
    for s in sorted({k for r in shown for k in r["steps"]}, key=lambda k: -cur["steps"].get(k, {}).get("cpu_s", 0)):
        out.append(row(f"{s} CPU / wall", lambda r, s=s: "-" if s not in r["steps"] else
                       f"{_cm(r['steps'][s]['cpu_s'])} / {_cm(r['steps'][s]['wall_s'])}"))
    out += ["", "## Tests: CPU per file (core-minutes; tests)", "", f"| file | {head} |", sep]
    for f in sorted({k for r in shown for k in r["test_files"]},
                    key=lambda k: -cur["test_files"].get(k, {}).get("cpu_s", 0)):
        out.append(row(f, lambda r, f=f: "-" if f not in r["test_files"] else
                       f"{_cm(r['test_files'][f]['cpu_s'])} ({r['test_files'][f]['n']})"))
    out += ["", "## Tool processes: count (in make / in make test), CPU core-minutes, most at once", "",
            f"| tool | {head} |", sep]
    for t in sorted({k for r in shown for k in r["tools"]}, key=lambda k: -cur["tools"].get(k, {}).get("cpu_s", 0)):
        out.append(row(t, lambda r, t=t: "-" if t not in r["tools"] else
                       "{n} ({n_build} / {n_test}), {c}, {peak}".format(c=_cm(r["tools"][t]["cpu_s"]),
                                                                         **r["tools"][t])))
    out.append(row("all tools at once (most)", lambda r: str(r.get("peak_tools", "-"))))
    out += ["", "## Goals", "", "| goal | target | measured | status |", "|---|---|---|---|"]
    out += [f"| {a} | {b} | {c} | {d} |" for a, b, c, d in goals(runs, table)]
    out += ["", f"## The costliest tests of the latest run ({cur['label']})", "", "| test | CPU s | wall s |",
            "|---|---|---|"]
    out += [f"| `{t['test']}` | {t['cpu_s']:.0f} | {t['wall_s']:.0f} |" for t in cur["top_tests"]]
    return "\n".join(out) + "\n"


def report(label: str, dest: Path) -> str:
    cur = summarise()
    cur["label"] = label
    hist = dest.with_suffix(".json")
    runs = json.loads(hist.read_text())["runs"] if hist.is_file() else []
    runs = [r for r in runs if r["label"] != label] + [cur]
    text = render(runs)
    tmp = hist.with_suffix(".json.tmp")
    tmp.write_text(json.dumps({"runs": runs}, indent=1, sort_keys=True) + "\n")
    os.replace(tmp, hist)
    dest.write_text(text)
    return text


def total_line() -> str:
    s = summarise()
    return (f"CPU of this run so far: {_cm(s['cpu_s'])} core-minutes over {_cm(s['wall_s'])} minutes "
            f"(record {cost_dir()}; `python -m latchshift.cost report` writes reports/ci_cost.md)")


def main(argv: list[str]) -> int:
    if len(argv) >= 3 and argv[0] == "step" and "--" in argv:
        i = argv.index("--")
        return step(argv[1], argv[i + 1:])
    if argv[:1] == ["report"]:
        label = argv[argv.index("--label") + 1] if "--label" in argv else "latest"
        print(report(label, ROOT / "reports" / "ci_cost.md"), end="")
        return 0
    if argv[:1] == ["total"]:
        print(total_line())
        return 0
    print("usage: cost.py step NAME -- CMD... | report [--label L] | total", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
