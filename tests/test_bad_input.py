"""Bad input gives one clear line and leaves nothing half-written."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from latchshift import cdl
from latchshift.config import ROOT, LatchshiftError

CASES = Path(__file__).parent / "cases"


def cli(args, env_extra=None, drop=(), path=None):
    env = {k: v for k, v in os.environ.items() if k not in drop}
    env.update(env_extra or {})
    if path is not None:
        env["PATH"] = path
    return subprocess.run([sys.executable, "-m", "latchshift", *args], capture_output=True, text=True, env=env,
                          cwd=ROOT)


@pytest.mark.parametrize("case", sorted(p.name for p in CASES.glob("malformed_*.cdl")))
def test_malformed_cdl_is_refused(case):
    with pytest.raises(LatchshiftError) as e:
        cdl.parse(CASES / case)
    assert case in str(e.value) and "\n" not in str(e.value)


def test_malformed_cdl_stops_the_build(tmp_path):
    cells_dir = tmp_path / "cells"
    shutil.copytree(ROOT / "cells" / "lsc_inv_1", cells_dir / "lsc_inv_1")
    shutil.copy(CASES / "malformed_model.cdl", cells_dir / "lsc_inv_1" / "lsc_inv_1.cdl")
    out = tmp_path / "build" / "gds" / "lsc_inv_1.gds"
    r = cli(["gds", "lsc_inv_1", str(out)], {"LATCHSHIFT_CELLS": str(cells_dir)})
    assert r.returncode == 2
    assert r.stderr.count("\n") == 1 and "unknown device model" in r.stderr and "lsc_inv_1.cdl" in r.stderr
    assert not out.exists() and not (tmp_path / "build").exists()


def test_unknown_cell(tmp_path):
    r = cli(["check", "lsc_nosuchcell", "lvs"], {"LATCHSHIFT_BUILD": str(tmp_path / "b")})
    assert r.returncode == 2 and r.stderr.count("\n") == 1 and "unknown cell 'lsc_nosuchcell'" in r.stderr
    assert not (tmp_path / "b").exists()


def test_unknown_check(tmp_path):
    r = cli(["check", "lsc_inv_1", "drc_nothing"], {"LATCHSHIFT_BUILD": str(tmp_path / "b")})
    assert r.returncode == 2 and "unknown check" in r.stderr
    assert not (tmp_path / "b").exists()


def test_missing_pdk_root(tmp_path):
    r = cli(["check", "lsc_inv_1", "lvs"], {"LATCHSHIFT_BUILD": str(tmp_path / "b")}, drop=("PDK_ROOT",))
    assert r.returncode == 2 and r.stderr.count("\n") == 1 and "PDK_ROOT" in r.stderr
    assert not (tmp_path / "b").exists()


def test_missing_tool(tmp_path):
    bare = tmp_path / "bin"
    bare.mkdir()
    r = cli(["check", "lsc_inv_1", "lvs"], {"LATCHSHIFT_BUILD": str(tmp_path / "b")}, path=str(bare))
    assert r.returncode == 2 and r.stderr.count("\n") == 1 and "tool 'magic' not found" in r.stderr
    assert not (tmp_path / "b").exists()
