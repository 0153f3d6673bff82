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
