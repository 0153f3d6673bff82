"""The check's CPU record and its report (latchshift.cost), and the characterisation's settle start.

- a recorded run (tests/cases/cost_record) gives its totals per step, per test file and per tool, and the
  most tool processes at once; the report puts the run beside the one before it;
- a step's CPU includes its children's; its exit code is kept;
- a cell's settle_scale must map corners to numbers >= 1.
"""
import json
import sys
import time
from pathlib import Path

import pytest

from latchshift import cells, characterise, cost
from latchshift.config import LatchshiftError

RECORD = Path(__file__).parent / "cases" / "cost_record"


def test_recorded_run_totals(monkeypatch):
    monkeypatch.setenv("LATCHSHIFT_COST_DIR", str(RECORD))
    s = cost.summarise()
    assert s["cpu_s"] == 10 + 5 + 1200 + 2400
    assert s["wall_s"] == 1822.0 and s["cores"] == 2
    assert s["steps"]["gds"] == {"cpu_s": 5.0, "n": 2, "wall_s": 2.0}
    assert s["steps"]["char"]["cpu_s"] == 1200.0 and s["steps"]["test"]["wall_s"] == 1200.0
    assert s["test_files"]["tests/test_le.py"] == {"cpu_s": 900.0, "n": 2, "wall_s": 500.0}
    assert s["tools"]["ngspice"] == {"n": 3, "cpu_s": 210.0, "peak": 3, "n_build": 2, "n_test": 1}
    assert s["tools"]["magic"]["n_test"] == 1 and s["peak_tools"] == 3
    assert [t["test"] for t in s["top_tests"]][0] == "tests/test_le.py::test_a[tt]"


def test_report_keeps_the_run_before(monkeypatch, tmp_path):
    monkeypatch.setenv("LATCHSHIFT_COST_DIR", str(RECORD))
    dest = tmp_path / "ci_cost.md"
    cost.report("first", dest)
    text = cost.report("second", dest)
    runs = json.loads(dest.with_suffix(".json").read_text())["runs"]
    assert [r["label"] for r in runs] == ["first", "second"]
    assert "| step | first (" in text and "second (" in text
    assert "| **CPU, all steps** | **60.2** | **60.2** |" in text
    assert "| tests/test_le.py | 15.0 (2) | 15.0 (2) |" in text
    assert dest.read_text() == text


def test_empty_record_is_one_line(monkeypatch, tmp_path):
    monkeypatch.setenv("LATCHSHIFT_COST_DIR", str(tmp_path / "none"))
    with pytest.raises(SystemExit, match="no run recorded in .*steps.jsonl"):
        cost.summarise()


def test_step_counts_its_childrens_cpu(monkeypatch, tmp_path):
    monkeypatch.setenv("LATCHSHIFT_COST_DIR", str(tmp_path))
    child = "import subprocess, sys; subprocess.run([sys.executable, '-c', 'sum(range(3 * 10**7))'])"
    assert cost.step("busy", [sys.executable, "-c", child]) == 0
    assert cost.step("fails", [sys.executable, "-c", "raise SystemExit(3)"]) == 3
    rows = [json.loads(line) for line in (tmp_path / "steps.jsonl").read_text().splitlines()]
    assert [r["step"] for r in rows] == ["busy", "fails"] and rows[1]["rc"] == 3
    assert rows[0]["user"] + rows[0]["sys"] > 0.2 > rows[1]["user"]


@pytest.mark.parametrize("value", [{"tt": 0.5}, {"tt": "3"}, 3])
def test_settle_scale_must_be_numbers_of_at_least_one(monkeypatch, value):
    cell = cells.get("lsc_inv_1")
    monkeypatch.setitem(cell.params, "settle_scale", value)
    with pytest.raises(LatchshiftError, match="settle_scale must map corners to numbers >= 1"):
        characterise.settle_start(cell, "tt")


def test_settle_scale_is_read_per_corner(monkeypatch):
    cell = cells.get("lsc_inv_1")
    assert characterise.settle_start(cell, "tt") == 1.0
    monkeypatch.setitem(cell.params, "settle_scale", {"ss": 3})
    assert characterise.settle_start(cell, "ss") == 3.0 and characterise.settle_start(cell, "tt") == 1.0


@pytest.mark.parametrize("jobs", [1, 2])
def test_tool_runs_never_exceed_jobs(monkeypatch, tmp_path, jobs):
    """Six tool runs from six threads with LATCHSHIFT_JOBS = jobs: never more than jobs at once (their start
    and end times in the cost record), all six run."""
    from concurrent.futures import ThreadPoolExecutor

    from latchshift import tools
    monkeypatch.setenv("LATCHSHIFT_JOBS", str(jobs))
    monkeypatch.setenv("LATCHSHIFT_COST_DIR", str(tmp_path / "cost"))
    monkeypatch.setattr(tools, "BUILD", tmp_path)      # slots of their own (the run's are shared with other tests)

    def one(k):
        d = tmp_path / f"r{k}"
        d.mkdir()
        tools.run(["sleep", "0.3"], d, d / "sleep.log", f"sleep {k}")
    with ThreadPoolExecutor(6) as ex:
        list(ex.map(one, range(6)))
    rows = [json.loads(line) for line in (tmp_path / "cost" / "tools.jsonl").read_text().splitlines()]
    assert len(rows) == 6 and cost.peak_concurrency(rows) == jobs


def test_bad_jobs_is_one_line(monkeypatch):
    from latchshift import tools
    monkeypatch.setenv("LATCHSHIFT_JOBS", "two")
    with pytest.raises(LatchshiftError, match="LATCHSHIFT_JOBS: 'two' is not a positive whole number"):
        tools.jobs()


def test_a_tool_takes_a_slot_per_thread(monkeypatch, tmp_path):
    """With four slots, a two-thread run and a one-thread run overlap at most three slots' worth; a run of more
    threads than half the slots takes half of them (and runs beside the others)."""
    from concurrent.futures import ThreadPoolExecutor

    from latchshift import tools
    monkeypatch.setenv("LATCHSHIFT_JOBS", "4")
    monkeypatch.setenv("LATCHSHIFT_COST_DIR", str(tmp_path / "cost"))
    monkeypatch.setattr(tools, "BUILD", tmp_path)
    threads = [2, 1, 5, 1, 1, 2]

    def one(k):
        d = tmp_path / f"r{k}"
        d.mkdir()
        tools.run(["sleep", "0.3"], d, d / "sleep.log", f"sleep {k}", threads=threads[k])
    with ThreadPoolExecutor(len(threads)) as ex:
        first = ex.submit(one, 2)                  # the five-thread run starts first
        time.sleep(0.1)
        list(ex.map(one, [k for k in range(len(threads)) if k != 2]))
        first.result()
    rows = [json.loads(line) for line in (tmp_path / "cost" / "tools.jsonl").read_text().splitlines()]
    assert len(rows) == len(threads)
    big = next(r for r in rows if r["what"] == "sleep 2")
    assert any(o is not big and o["t0"] < big["t1"] and big["t0"] < o["t1"] for o in rows), "ran alone"
    slots = {f"sleep {k}": min(t, 2) for k, t in enumerate(threads)}
    for r in rows:     # the slots held while r ran, r's own included: never more than four
        at = r["t0"] + 0.01
        assert sum(slots[o["what"]] for o in rows if o["t0"] <= at < o["t1"]) <= 4, r


@pytest.mark.parametrize("cpu_min,met", [(100.0, "met"), (100.05, "unmet")])
def test_cpu_goal_at_and_just_past_its_target(cpu_min, met):
    runs = [{"label": "r", "cores": 8, "cpu_s": cpu_min * 60, "wall_s": 60.0}]
    [cpu, two, eight] = cost.goals(runs)
    assert cpu[0].startswith("CPU") and cpu[3] == met
    assert two[3] == "unmet" and "no 2-core run" in two[2]      # none recorded
    assert eight[3] == "met"


@pytest.mark.parametrize("wall_min,met", [(60.0, "met"), (60.05, "unmet")])
def test_two_core_wall_goal_at_and_just_past_its_target(wall_min, met):
    table = {"ci": {"goal_cpu_core_min": 100, "goal_wall_min_2_cores": 60, "goal_wall_min_8_cores": 20}}
    runs = [{"label": "two", "cores": 2, "cpu_s": 1.0, "wall_s": wall_min * 60},
            {"label": "eight", "cores": 8, "cpu_s": 1.0, "wall_s": 20.05 * 60}]
    [_, two, eight] = cost.goals(runs, table)
    assert two[3] == met and "(two)" in two[2]
    assert eight[3] == "unmet"


def test_goals_read_the_table():
    from latchshift.config import template
    g = template()["ci"]
    assert (g["goal_cpu_core_min"], g["goal_wall_min_2_cores"], g["goal_wall_min_8_cores"]) == (100, 60, 20)


@pytest.mark.parametrize("jobs,want", [("1", 1), ("2", 2), ("4", 4), ("8", 4)])
def test_openroad_threads_at_most_the_slots(monkeypatch, jobs, want):
    from latchshift import block
    from latchshift.config import template
    monkeypatch.setenv("LATCHSHIFT_JOBS", jobs)
    assert template()["tile"]["threads"] == 4
    assert block.openroad_threads(template()["tile"]) == want


def test_report_shows_the_first_run_and_the_latest_two(monkeypatch, tmp_path):
    monkeypatch.setenv("LATCHSHIFT_COST_DIR", str(RECORD))
    dest = tmp_path / "ci_cost.md"
    for label in ("before", "second", "third", "fourth"):
        text = cost.report(label, dest)
    head = next(line for line in text.splitlines() if line.startswith("| step |"))
    assert "before (" in head and "third (" in head and "fourth (" in head and "second (" not in head
    assert len(json.loads(dest.with_suffix(".json").read_text())["runs"]) == 4
