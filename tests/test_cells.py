"""Every check of every cell: DRC (Magic full, KLayout deck) between taps and in an abutment array,
netgen LVS against the hand-written CDL, ngspice on the extracted netlist at tt and ss."""
import pytest

from latchshift import cells, checks


@pytest.mark.parametrize("check", list(checks.CHECKS))
@pytest.mark.parametrize("cell", cells.names())
def test_cell(cell, check):
    res = checks.run(cell, check)
    assert res.ok, res.line()
