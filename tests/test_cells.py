"""Every check of every cell: DRC (Magic full, KLayout deck) between taps and in an abutment array,
netgen LVS against the hand-written CDL, ngspice on the extracted netlist at tt and ss. The KLayout checks of
every cell run in one KLayout run (verify.drc_klayout_contexts: the layouts side by side, each error given to
its layout), on one test worker; each cell's check is still a test of its own."""
import pytest

from latchshift import cells, checks, verify

KLAYOUT = [c for c in checks.CHECKS if c.startswith("drc_klayout_")]


@pytest.mark.parametrize("check", [c for c in checks.CHECKS if c not in KLAYOUT])
@pytest.mark.parametrize("cell", cells.names())
def test_cell(cell, check):
    res = checks.run(cell, check)
    assert res.ok, res.line()


@pytest.fixture(scope="module")
def klayout_batch():
    return verify.drc_klayout_contexts([(c, k.split("_")[-1]) for c in cells.names() for k in KLAYOUT])


@pytest.mark.xdist_group("klayout_batch")
@pytest.mark.parametrize("check", KLAYOUT)
@pytest.mark.parametrize("cell", cells.names())
def test_cell_klayout(cell, check, klayout_batch):
    res = checks.run(cell, check, done=klayout_batch[(cell, check.split("_")[-1])])
    assert res.ok, res.line()
