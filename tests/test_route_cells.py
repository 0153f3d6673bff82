"""The routing switch lsc_swpass beyond the per-cell checks (latchshift.route_cells):

- on the extracted cell, closed, a VDDL and a VDDH pulse pass A -> B and B -> A within the library's swing
  limits (the per-cell check drives A at VDDL only; tracks also carry a registered output's VDDH levels,
  and the switch is bidirectional); the same bench with the switch open fails every pulse;
- its size follows the stated rule on the sizing chain (template [route]);
- both routing cells placed and routed by OpenROAD (tests/cases/route_access.v through templates/flow.tcl.j2):
  every pin reached (no DRT-0073, no router violation), zero DRC on both decks, LVS match, timed by OpenSTA.
"""
from pathlib import Path

import pytest

from latchshift import block, route_cells
from latchshift.config import BUILD, template

CORNERS = list(template()["corners"])
CASE = Path(__file__).parent / "cases" / "route_access.v"


@pytest.mark.parametrize("corner", CORNERS)
def test_swpass_passes_both_levels_both_ways(corner):
    rows = route_cells.levels(corner)
    assert {(r["drive"], r["rail"]) for r in rows} == {(a, b) for a in "AB" for b in ("VDDL", "VDDH")}
    bad = [r for r in rows if not r["ok"]]
    assert not bad, bad


def test_open_switch_fails_the_level_check():
    rows = route_cells.levels(CORNERS[0], closed=False)
    assert rows and not any(r["ok"] for r in rows), rows


def test_swpass_size_follows_the_sizing_rule():
    siz = {c: route_cells.sizing(c) for c in CORNERS}
    for c in CORNERS:
        d = [x["rise"] for x in siz[c]]
        assert all(a > b for a, b in zip(d, d[1:])), (c, d)    # wider is faster: the chain is not noise
    assert route_cells.chosen_fingers(siz) == route_cells.fingers()


def test_routing_cells_pins_are_reachable_by_the_router():
    d = BUILD / "route_access"
    with block.locked(d):
        r = block.run_block(d, CASE, "route_access")
        log = (d / "openroad.log").read_text()
    used = set(r["facts"]["by_master"])
    assert {"lsc_swpass", "lsc_cbmux4l"} <= used, used
    assert "DRT-0073" not in log
    assert r["router_violations"] == 0
    assert r["drc_magic"]["count"] == 0, r["drc_magic"]
    assert r["drc_klayout"]["count"] == 0, r["drc_klayout"]
    assert r["lvs"]["match"], r["lvs"]
    assert sorted(r["sta"]) == sorted(p.stem.split("__")[-1] for p in (block.ROOT / "lib").glob("*.lib"))
