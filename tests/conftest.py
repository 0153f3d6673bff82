import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))

import json
import re

DAMAGE = re.compile(r"(?<!un)(damag|caught|fail|copied|tied|cut_|swapped)")


def pytest_runtest_logreport(report):
    """Record every damaged-copy test's outcome for the summary printed by `make test`."""
    if report.when != "call" or not DAMAGE.search(report.nodeid.split("::")[-1]):
        return
    from latchshift.config import BUILD
    d = BUILD / "results" / "damaged"
    d.mkdir(parents=True, exist_ok=True)
    name = re.sub(r"[^A-Za-z0-9_.-]+", "_", report.nodeid)
    (d / f"{name}.json").write_text(json.dumps({"test": report.nodeid, "caught": report.passed}))


import os
import time

import pytest


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_protocol(item, nextitem):
    """The CPU of each test (this worker and its children, set-up and tear-down included) into the run's cost
    record (latchshift.cost); tool processes started by the test name it."""
    from latchshift import cost
    os.environ[cost.CTX] = "test " + item.nodeid
    u0, s0 = cost.usage_now()
    t0 = time.time()
    yield
    u1, s1 = cost.usage_now()
    cost.append("tests.jsonl", dict(test=item.nodeid, cpu=round(u1 - u0 + s1 - s0, 3), wall=round(time.time() - t0, 3),
                                    worker=os.environ.get("PYTEST_XDIST_WORKER", "main")))
    os.environ.pop(cost.CTX, None)
