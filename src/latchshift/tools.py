"""Running the EDA tools: rendered decks, a fresh work folder per step, one-line failures."""
from __future__ import annotations

import contextlib
import fcntl
import os
import shutil
import subprocess
import threading
import time
from pathlib import Path

import jinja2

from . import cost
from .config import BUILD, TEMPLATES, LatchshiftError, pdk_root, tool

_env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)), undefined=jinja2.StrictUndefined,
                          keep_trailing_newline=True)


def render(name: str, dest: Path, **kw) -> Path:
    dest.write_text(_env.get_template(name).render(**kw))
    return dest


def workdir(base: Path, step: str) -> Path:
    d = base / step
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    return d


SPICEINIT = "set num_threads=1\n"


def jobs() -> int:
    """How many tool processes may run at once on this machine, over every process of a run (make's steps and
    the test workers alike): LATCHSHIFT_JOBS (the Makefile passes JOBS), else the cores this process may use."""
    v = os.environ.get("LATCHSHIFT_JOBS", "")
    if v:
        if not v.isdigit() or int(v) < 1:
            raise LatchshiftError(f"LATCHSHIFT_JOBS: '{v}' is not a positive whole number")
        return int(v)
    return len(os.sched_getaffinity(0)) or 1


@contextlib.contextmanager
def slot(k: int = 1):
    """k of jobs() slots (a lock file each under build/slots) for the duration of one tool process: the pools
    of characterisation, test workers and checks together never run more tool threads than there are cores (a
    multi-threaded OpenROAD takes one slot per thread, but never more than half of them: on two cores a
    four-thread router, whose last iterations use one, must not stop every other tool). A process waits in
    turn (the queue lock, held while it gathers its k slots) and polls the slots until enough are free."""
    d = BUILD / "slots"
    d.mkdir(parents=True, exist_ok=True)
    n = jobs()
    k = max(1, min(int(k), n // 2))
    held: list = []
    with open(d / "queue.lock", "w") as q:
        fcntl.flock(q, fcntl.LOCK_EX)
        try:
            mine: set[int] = set()
            while len(held) < k:
                for i in range(n):
                    if len(held) == k:
                        break
                    if i in mine:
                        continue
                    f = open(d / f"slot{i}.lock", "w")
                    try:
                        fcntl.flock(f, fcntl.LOCK_EX | fcntl.LOCK_NB)
                    except BlockingIOError:
                        f.close()
                        continue
                    held.append(f)
                    mine.add(i)
                if len(held) < k:
                    time.sleep(0.05)
        except BaseException:
            for f in held:
                f.close()
            raise
        finally:
            fcntl.flock(q, fcntl.LOCK_UN)
    try:
        yield
    finally:
        for f in held:
            f.close()


def spiceinit(cwd: Path) -> Path:
    """ngspice reads .spiceinit from the folder it runs in: one thread per ngspice process. Without it, ngspice
    runs a second thread on larger netlists that doubles its CPU time and does not shorten the run (measured:
    the extracted LE, 52 s CPU over 32 s wall with two threads, 34 s over 34 s with one; same results)."""
    f = Path(cwd) / ".spiceinit"
    if not f.is_file() or f.read_text() != SPICEINIT:
        tmp = f.with_suffix(f".tmp{os.getpid()}.{threading.get_ident()}")
        tmp.write_text(SPICEINIT)
        os.replace(tmp, f)
    return f


def run(cmd: list[str], cwd: Path, log: Path, what: str, timeout: int = 1800, err_log: Path | None = None,
        cpu: dict | None = None, threads: int = 1) -> str:
    """Run cmd; its output and its error stream go to log. With err_log, the error stream is collected
    there during the run and appended to log at its end (ngspice writes its notes to the error stream,
    unbuffered, and they would cut into the measurements it prints; appended, they stay readable). With
    cpu, the child's own CPU time (all its threads) goes into cpu["user_s"] and cpu["sys_s"]. threads: the
    threads the tool runs, each taking one of the run's slots (slot)."""
    tool(cmd[0])
    if Path(cmd[0]).name == "ngspice":
        spiceinit(cwd)
    with slot(threads), open(log, "w") as f, open(err_log or os.devnull, "w") as e:
        t0 = time.time()
        p = subprocess.Popen(cmd, cwd=cwd, stdout=f, stderr=e if err_log else subprocess.STDOUT)
        expired = threading.Event()

        def kill():
            expired.set()
            p.kill()
        timer = threading.Timer(timeout, kill)
        timer.start()
        try:
            _, status, usage = os.wait4(p.pid, 0)
        finally:
            timer.cancel()
        cost.log_tool(cmd[0], usage, t0, time.time(), what, log.name)
        p.returncode = os.waitstatus_to_exitcode(status)
        if expired.is_set():
            raise LatchshiftError(f"{what}: {cmd[0]} timed out after {timeout} s (log {log})")
        if cpu is not None:
            cpu["user_s"], cpu["sys_s"] = round(usage.ru_utime, 1), round(usage.ru_stime, 1)
    if err_log:
        with open(log, "a") as f:
            f.write("\n* error stream:\n" + Path(err_log).read_text(errors="replace"))
        Path(err_log).unlink()
    text = log.read_text(errors="replace")
    if p.returncode != 0:
        raise LatchshiftError(f"{what}: {cmd[0]} exited with {p.returncode} (log {log})")
    return text


def magic(script: Path, cwd: Path, what: str, cpu: dict | None = None) -> str:
    rc = pdk_root() / "libs.tech" / "magic" / "sky130A.magicrc"
    return run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)], cwd,
               script.with_suffix(".log"), what, cpu=cpu)
