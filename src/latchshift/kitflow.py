"""OpenROAD-flow-scripts' own gcd design on the kit's sky130hs cells: the build facts a routability
report puts beside our library's blocks.

    python -m latchshift.kitflow run OUT [THREADS]     # the flow into OUT, its facts as JSON on stdout

The design runs exactly as ORFS ships it ($FLOW_HOME/designs/sky130hs/gcd/config.mk, source
$FLOW_HOME/designs/src/gcd/gcd.v): `make -f $FLOW_HOME/Makefile` with only WORK_HOME (every log,
object, result and report under OUT), NUM_CORES (the threads asked for), OR_SEED (fixed, so the
detailed router repeats) and FLOW_HOME given on the command line, and no ORFS setting inherited from
the caller's environment. The targets synth, floorplan, place, cts and route are made one after the
other; route (global route, detailed route, fill cells: results/.../5_route.odb) is the last, since
every fact below is known by then and `finish` would only add metal fill, the final report and the
KLayout GDS merge. Nothing is written into $FLOW_HOME or the repository; ORFS files are read there.

Facts (all measured from the run, none edited):
- cells, taps, areas: from 5_route.odb, read back by OpenROAD (masters of CLASS CORE SPACER are fill,
  CORE WELLTAP / ENDCAP are taps, masters named *decap* are decaps; cells are the other CORE
  instances); core and die from the block's core and die boxes;
- utilization_pct: (cell area + tap area) / core area * 100, as our block report computes it;
- router_iterations / router_violations / wirelength_um: the detailed router's DRT-0199 'Number of
  violations' lines in logs/.../5_2_route.log (their count and the last value; a post-route antenna
  repair that reruns the router adds its iterations) and the last 'Total wire length' after the last
  DRT-0198 'Complete detail routing';
- openroad_cpu_s / openroad_wall_s: the GNU time line ORFS writes at the end of each step's log
  ('Elapsed time: ... CPU time: user U sys S ...'), summed over the OpenROAD steps 2_1_floorplan up
  to and including 5_2_route (synthesis, 1_synth and the fill-cell step 5_3_fillcell left out).
"""
from __future__ import annotations

import json
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

from .config import BUILD, ROOT, LatchshiftError

DESIGN, PLATFORM = "gcd", "sky130hs"
OR_SEED = 42
TARGETS = ("synth", "floorplan", "place", "cts", "route")
TIMEOUT_S = 3600                    # per make target
FIRST_STEP, LAST_STEP = (2, 1), (5, 2)   # 2_1_floorplan .. 5_2_route: the OpenROAD steps timed
MARKER = ".kitflow"
# variables of make itself that a calling make would hand down (and with them its own settings)
MAKE_VARS = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES", "GNUMAKEFLAGS", "MAKEFILES")
ORFS_VARS = ("WORK_HOME", "FLOW_VARIANT", "DESIGN_CONFIG", "OR_SEED", "OR_K", "DESIGN_HOME",
             "PLATFORM_HOME", "PLATFORM_DIR", "SCRIPTS_DIR", "UTILS_DIR", "OPENROAD_EXE", "YOSYS_EXE",
             "OPENSTA_EXE", "PYTHON_EXE", "TIME_BIN", "KLAYOUT_CMD", "SETTINGS", "LOG_DIR", "OBJECTS_DIR",
             "REPORTS_DIR", "RESULTS_DIR", "DESIGN_NICKNAME")

FACTS_TCL = """read_db {odb}
set block [ord::get_db_block]
puts "KF dbu [$block getDefUnits]"
set r [$block getCoreArea]
puts "KF core [$r xMin] [$r yMin] [$r xMax] [$r yMax]"
set r [$block getDieArea]
puts "KF die [$r xMin] [$r yMin] [$r xMax] [$r yMax]"
set n [dict create]
foreach inst [$block getInsts] {{
  dict incr n [[$inst getMaster] getName]
}}
foreach {{name cnt}} $n {{
  set m [[ord::get_db] findMaster $name]
  puts "KF master $name [$m getType] [$m getWidth] [$m getHeight] $cnt"
}}
puts "KF end"
"""


def say(msg: str) -> None:
    print(f"[kitflow] {msg}", flush=True)


def flow_home() -> Path:
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise LatchshiftError("kitflow: FLOW_HOME is not set: point it at OpenROAD-flow-scripts' flow folder")
    h = Path(home).resolve()
    for p in (h / "Makefile", design_config(h), h / "designs" / "src" / DESIGN / f"{DESIGN}.v"):
        if not p.is_file():
            raise LatchshiftError(f"kitflow: FLOW_HOME: {p} not found")
    return h


def design_config(home: Path) -> Path:
    return home / "designs" / PLATFORM / DESIGN / "config.mk"


def core_utilization_setting(config: Path) -> float:
    m = re.search(r"^\s*(?:export\s+)?CORE_UTILIZATION\s*[:?]?=\s*([0-9.]+)\s*$", config.read_text(), re.M)
    if not m:
        raise LatchshiftError(f"kitflow: {config}: no CORE_UTILIZATION setting")
    v = float(m.group(1))
    return int(v) if v.is_integer() else v


def check_out(out: Path, home: Path) -> None:
    """out is one run folder of its own: not ORFS, not the repository's tracked tree, not a folder of
    other files (a previous kitflow run, marked by MARKER, is replaced)."""
    if out == home or home in out.parents or out in home.parents:
        raise LatchshiftError(f"kitflow: {out}: inside or above FLOW_HOME ({home}); give a run folder elsewhere")
    build = BUILD.resolve()
    if out == ROOT or out in ROOT.parents or (ROOT in out.parents and out != build and build not in out.parents):
        raise LatchshiftError(f"kitflow: {out}: in the repository outside {build}; give a run folder under "
                              f"{build} or outside the repository")
    if out.exists() and (not out.is_dir() or (any(out.iterdir()) and not (out / MARKER).is_file())):
        raise LatchshiftError(f"kitflow: {out}: exists and is not a kitflow run folder; remove it or give another")


def flow_env(home: Path) -> dict:
    """The caller's environment less every ORFS setting (the design runs as ORFS ships it), less a
    calling make's flags and less this Python's virtual environment (ORFS' scripts run python3
    from PATH and need its yaml)."""
    names = set(re.findall(r"^([A-Z][A-Z0-9_]*):", (home / "scripts" / "variables.yaml").read_text(), re.M))
    drop = names | set(MAKE_VARS) | set(ORFS_VARS) | {"PYTHONPATH", "PYTHONHOME", "VIRTUAL_ENV"}
    env = {k: v for k, v in os.environ.items() if k not in drop}
    if sys.prefix != sys.base_prefix:
        venv_bin = str(Path(sys.prefix) / "bin")
        env["PATH"] = os.pathsep.join(p for p in env.get("PATH", "").split(os.pathsep)
                                      if p and p.rstrip("/") != venv_bin)
    env["FLOW_HOME"] = str(home)
    return env


def make(target: str, home: Path, out: Path, threads: int, env: dict, log: Path) -> None:
    cmd = ["make", "-f", str(home / "Makefile"), f"DESIGN_CONFIG={design_config(home)}",
           f"FLOW_HOME={home}", f"WORK_HOME={out}", f"NUM_CORES={threads}", f"OR_SEED={OR_SEED}", target]
    with open(log, "w") as f:
        f.write("# " + " ".join(cmd) + "\n")
        f.flush()
        p = subprocess.Popen(cmd, cwd=out, env=env, stdout=f, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                             start_new_session=True)
        try:
            rc = p.wait(timeout=TIMEOUT_S)
        except BaseException as e:      # timeout or interrupt: end make and the tools it started
            try:
                os.killpg(p.pid, signal.SIGTERM)
                p.wait(timeout=30)
            except (ProcessLookupError, subprocess.TimeoutExpired):
                try:
                    os.killpg(p.pid, signal.SIGKILL)
                except ProcessLookupError:
                    pass
                p.wait()
            if isinstance(e, subprocess.TimeoutExpired):
                raise LatchshiftError(f"kitflow: make {target} timed out after {TIMEOUT_S} s "
                                      f"(log {failed_log(out, log)})") from None
            raise
    if rc != 0:
        flog = failed_log(out, log)
        raise LatchshiftError(f"kitflow: make {target} failed (exit {rc}) in step {flog.stem}: "
                              f"{first_error(flog) or first_error(log) or 'no error line'} (log {flog})")


def log_dir(out: Path) -> Path:
    return out / "logs" / PLATFORM / DESIGN / "base"


def failed_log(out: Path, make_log: Path) -> Path:
    """The ORFS step log written last (the step that failed), else make's own output."""
    logs = sorted(log_dir(out).glob("*.log"), key=lambda p: p.stat().st_mtime) if log_dir(out).is_dir() else []
    return logs[-1] if logs else make_log


def first_error(log: Path) -> str:
    if not log.is_file():
        return ""
    for line in log.read_text(errors="replace").splitlines():
        if re.search(r"\[ERROR|\bError\b|\bERROR\b|error:", line) and not line.startswith("# make"):
            return " ".join(line.split())[:200]
    return ""


# ----- facts --------------------------------------------------------------------------------------
def odb_facts(out: Path, env: dict) -> dict:
    odb = out / "results" / PLATFORM / DESIGN / "base" / "5_route.odb"
    if not odb.is_file():
        raise LatchshiftError(f"kitflow: route: {odb} not written")
    script = out / "kitflow_facts.tcl"
    log = out / "kitflow_facts.log"
    script.write_text(FACTS_TCL.format(odb=odb))
    openroad = shutil.which("openroad", path=env.get("PATH"))
    if not openroad:
        raise LatchshiftError("kitflow: tool 'openroad' not found on PATH")
    with open(log, "w") as f:
        rc = subprocess.run([openroad, "-no_init", "-no_splash", "-exit", str(script)], cwd=out, env=env,
                            stdout=f, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, timeout=600).returncode
    text = log.read_text(errors="replace")
    if rc != 0 or "KF end" not in text:
        raise LatchshiftError(f"kitflow: reading {odb.name}: openroad exited with {rc} (log {log})")
    dbu = int(re.search(r"^KF dbu (\d+)", text, re.M).group(1))
    box = {k: [int(v) for v in re.search(rf"^KF {k} (-?\d+) (-?\d+) (-?\d+) (-?\d+)", text, re.M).groups()]
           for k in ("core", "die")}
    area = {k: (b[2] - b[0]) * (b[3] - b[1]) / dbu ** 2 for k, b in box.items()}
    n = {"cells": 0, "taps": 0, "fill": 0, "decaps": 0, "other": 0}
    a = dict.fromkeys(n, 0.0)
    for name, kind, w, h, cnt in re.findall(r"^KF master (\S+) (\S+) (\d+) (\d+) (\d+)", text, re.M):
        if kind == "CORE_SPACER":
            k = "fill"
        elif kind == "CORE_WELLTAP" or kind.startswith("ENDCAP"):
            k = "taps"
        elif not kind.startswith("CORE"):
            k = "other"
        elif "decap" in name.lower():
            k = "decaps"
        else:
            k = "cells"
        n[k] += int(cnt)
        a[k] += int(cnt) * int(w) * int(h) / dbu ** 2
    if n["other"]:
        raise LatchshiftError(f"kitflow: {odb.name}: {n['other']} instances of non-core masters (log {log})")
    return {"odb": odb, "counts": n, "areas": a, "core_area_um2": area["core"], "die_area_um2": area["die"]}


def route_facts(out: Path) -> dict:
    log = log_dir(out) / "5_2_route.log"
    if not log.is_file():
        raise LatchshiftError(f"kitflow: route: detailed-route log {log} not written")
    text = log.read_text(errors="replace")
    counts = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)", text)
    done = [m.end() for m in re.finditer(r"DRT-0198\]\s+Complete detail routing", text)]
    if not counts or not done:
        raise LatchshiftError(f"kitflow: route: the detailed router did not finish ({log})")
    wl = re.findall(r"Total wire length = ([0-9.]+) um", text[done[-1]:])
    if not wl:
        raise LatchshiftError(f"kitflow: route: no 'Total wire length' after detail routing ({log})")
    seed = re.search(r"^detailed_route .*-or_seed (\S+)", text, re.M)
    if not seed or seed.group(1) != str(OR_SEED):
        raise LatchshiftError(f"kitflow: route: detailed_route did not run with -or_seed {OR_SEED} ({log})")
    return {"router_iterations": len(counts), "router_violations": int(counts[-1]),
            "wirelength_um": float(wl[0]), "detailed_route_runs": len(done)}


def elapsed_s(s: str) -> float:
    """GNU time's %E: [h:]min:sec."""
    v = 0.0
    for part in s.split(":"):
        v = v * 60 + float(part)
    return v


def step_times(out: Path) -> dict:
    """Sum of the per-step GNU time lines of the OpenROAD steps FIRST_STEP .. LAST_STEP."""
    cpu = wall = 0.0
    steps = []
    for log in sorted(log_dir(out).glob("*.log")):
        m = re.match(r"(\d+)_(\d+)_\w+$", log.stem)
        if not m or not FIRST_STEP <= (int(m.group(1)), int(m.group(2))) <= LAST_STEP:
            continue
        t = re.findall(r"Elapsed time: ([0-9:.]+)\[h:\]min:sec\. CPU time: user ([0-9.]+) sys ([0-9.]+)",
                       log.read_text(errors="replace"))
        if len(t) != 1:
            raise LatchshiftError(f"kitflow: {log.stem}: expected one 'Elapsed time ... CPU time' line, "
                                  f"found {len(t)} ({log})")
        e, u, s = t[0]
        wall += elapsed_s(e)
        cpu += float(u) + float(s)
        steps.append(log.stem)
    for need in ("2_1_floorplan", "5_2_route"):
        if need not in steps:
            raise LatchshiftError(f"kitflow: no timed log of step {need} in {log_dir(out)}")
    return {"openroad_cpu_s": round(cpu, 2), "openroad_wall_s": round(wall, 2), "timed_steps": steps}


# ----- the run ------------------------------------------------------------------------------------
def run(out: Path, threads: int) -> dict:
    """ORFS' gcd on sky130hs into the run folder out with threads cores; the facts as a dict (also
    written to out/kitflow.json). On failure out is removed and a one-line LatchshiftError raised."""
    if not isinstance(threads, int) or isinstance(threads, bool) or threads < 1:
        raise LatchshiftError(f"kitflow: threads must be a whole number >= 1, not {threads!r}")
    home = flow_home()
    if not shutil.which("make"):
        raise LatchshiftError("kitflow: tool 'make' not found on PATH")
    out = Path(out).expanduser().resolve()
    check_out(out, home)
    config = design_config(home)
    utilization_setting = core_utilization_setting(config)
    env = flow_env(home)
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    (out / MARKER).write_text("latchshift.kitflow run folder\n")
    t0 = time.time()
    try:
        for target in TARGETS:
            say(f"make {target} ({DESIGN} on {PLATFORM}, {threads} threads, OR_SEED={OR_SEED})")
            s = time.time()
            make(target, home, out, threads, env, out / f"make_{target}.log")
            say(f"  {target} done in {time.time() - s:.1f} s")
        wall = time.time() - t0
        say("facts from 5_route.odb and the step logs")
        o = odb_facts(out, env)
        r = route_facts(out)
        t = step_times(out)
        c, a = o["counts"], o["areas"]
        res = {
            "design": DESIGN, "platform": PLATFORM,
            "cells": c["cells"], "taps": c["taps"],
            "cell_area_um2": round(a["cells"], 3),
            "core_area_um2": round(o["core_area_um2"], 3),
            "die_area_um2": round(o["die_area_um2"], 3),
            "utilization_pct": round(100 * (a["cells"] + a["taps"]) / o["core_area_um2"], 2),
            "core_utilization_setting": utilization_setting,
            "router_iterations": r["router_iterations"],
            "router_violations": r["router_violations"],
            "wirelength_um": r["wirelength_um"],
            "openroad_cpu_s": t["openroad_cpu_s"],
            "openroad_wall_s": t["openroad_wall_s"],
            "steps": list(TARGETS),
            "fill_cells": c["fill"], "decaps": c["decaps"], "tap_area_um2": round(a["taps"], 3),
            "detailed_route_runs": r["detailed_route_runs"], "timed_steps": t["timed_steps"],
            "threads": threads, "or_seed": OR_SEED, "flow_wall_s": round(wall, 1),
            "design_config": str(config), "odb": str(o["odb"]),
        }
        tmp = out / "kitflow.json.tmp"
        tmp.write_text(json.dumps(res, indent=1) + "\n")
        os.replace(tmp, out / "kitflow.json")
    except LatchshiftError as e:
        shutil.rmtree(out, ignore_errors=True)
        raise LatchshiftError(f"{e}; run folder {out} removed") from None
    except BaseException:
        shutil.rmtree(out, ignore_errors=True)
        raise
    say(f"done in {time.time() - t0:.1f} s: {res['cells']} cells, {res['router_violations']} violations "
        f"after {res['router_iterations']} router iterations")
    return res


def main(argv: list[str]) -> int:
    usage = "usage: python -m latchshift.kitflow run OUT [THREADS]"
    if len(argv) not in (2, 3) or argv[0] != "run":
        print(usage, file=sys.stderr)
        return 2
    try:
        threads = int(argv[2]) if len(argv) == 3 else min(4, os.cpu_count() or 1)
    except ValueError:
        print(f"latchshift: error: kitflow: THREADS must be a whole number, not {argv[2]!r}", file=sys.stderr)
        return 2
    try:
        res = run(Path(argv[1]), threads)
    except LatchshiftError as e:
        print(f"latchshift: error: {e}", file=sys.stderr)
        return 2
    print(json.dumps(res, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
