"""The library routes a real block: gcd's logic (ORFS's design, synthesized onto our VDDH cells with its
flip-flops cut into ports) placed and routed at the table's utilization with zero router violations,
Magic DRC and the KLayout deck clean, netgen LVS match, OpenSTA with OpenRCX parasitics; its build facts
equal reports/routability.md's row. The gates read their limits from tech/template.toml ([routability]) and
fail just past them."""
import copy
from pathlib import Path
import re

import pytest

from latchshift import block, cells, routability
from latchshift.config import LatchshiftError, template

CASES = Path(__file__).parent / "cases"

pytestmark = pytest.mark.xdist_group("gcd")


@pytest.fixture(scope="module")
def gcd():
    return routability.gcd()


def test_gcd_routes_clean_at_the_table_utilization(gcd):
    f = routability.facts("gcd", gcd)
    assert routability.gates(f) == []
    assert f["utilization_pct"] >= template()["routability"]["min_utilization_pct"]
    # no cell draws from VDDL: no VDDL row, no VDDL net
    assert f["vddl_rows"][0] == 0
    assert routability.check_block("gcd", gcd, routability.WORK / "gcd.def") == []


def test_gcd_netlist_is_vddh_logic_only(gcd):
    v = (routability.WORK / "gcd.v").read_text()
    used = set(re.findall(r"^\s*(lsc_\w+) \w+ \(", v, re.M))
    assert used and used <= set(routability.allowed_cells())
    assert not any(cells.get(c).vddl_track for c in used)
    assert "assign" not in v and "\\" not in v
    ins, outs = routability.ports(routability.WORK / "gcd.v")
    # gcd's own ports and the cut flip-flops (D out, Q in; a Q that reaches no cell is dropped with the
    # clock, which reaches none)
    assert "clk" not in ins and "req_val" in ins and "resp_val" in outs
    q = [p for p in ins if re.search(r"_q(_\d+_)?$", p)]
    d = [p for p in outs if re.search(r"_d(_\d+_)?$", p)]
    assert len(d) == 36 and len(q) == 35 and {re.sub(r"_q(?=(_\d+_)?$)", "_d", p) for p in q} <= set(d)


def test_gcd_timing_with_extracted_parasitics(gcd):
    sta = gcd["sta"]
    assert sorted(sta) == sorted(p.stem.split("__")[-1] for p in (block.ROOT / "lib").glob("*.lib"))
    for v in sta.values():
        # wires add delay; the longest path is longer than the shortest
        assert v["wires"]["max_arrival_ns"] > v["no_wires"]["max_arrival_ns"] > 0
        assert v["wires"]["max_arrival_ns"] > v["wires"]["min_arrival_ns"] > 0
    tt = next(v for k, v in sta.items() if k.startswith("tt"))
    ss = next(v for k, v in sta.items() if k.startswith("ss"))
    assert ss["wires"]["max_arrival_ns"] > tt["wires"]["max_arrival_ns"]


def _passing() -> dict:
    lim = template()["routability"]
    return {"block": "x", "utilization_pct": lim["min_utilization_pct"], "router_violations": lim["max_router_violations"],
            "drc_magic": lim["max_drc_errors"], "drc_klayout": lim["max_drc_errors"],
            "lvs": "Final result: Circuits match uniquely."}


def test_gates_pass_at_their_limits():
    assert routability.gates(_passing()) == []


@pytest.mark.parametrize("key,value", [
    ("utilization_pct", lambda lim: lim["min_utilization_pct"] - 0.1),
    ("router_violations", lambda lim: lim["max_router_violations"] + 1),
    ("drc_magic", lambda lim: lim["max_drc_errors"] + 1),
    ("drc_klayout", lambda lim: lim["max_drc_errors"] + 1),
    ("lvs", lambda lim: "Final result: Netlists do not match."),
])
def test_gates_fail_just_past_their_limits(key, value):
    f = copy.deepcopy(_passing())
    f[key] = value(template()["routability"])
    bad = routability.gates(f)
    assert len(bad) == 1 and key.split("_")[0] in bad[0], bad


@pytest.mark.parametrize("side", ["at", "past"])
def test_tile_utilization_gate_reads_its_own_limit(side):
    """The tile's utilization gate is [routability] min_tile_utilization_pct: at the limit it passes, 0.1 %
    below it fails (where the real-block limit, higher, would also fail a block of another name)."""
    lim = template()["routability"]
    u = lim["min_tile_utilization_pct"] - (0.1 if side == "past" else 0)
    f = dict(_passing(), block="tile", utilization_pct=u)
    bad = routability.gates(f)
    assert (bad == []) == (side == "at"), bad
    if side == "at" and u < lim["min_utilization_pct"]:
        assert routability.gates(dict(f, block="x"))


def _assembly() -> dict:
    lim = template()["routability"]
    return {"assembly": "macro2x2", "drc_magic": lim["max_drc_errors"], "drc_klayout": lim["max_drc_errors"],
            "lvs": "Final result: Circuits match uniquely."}


@pytest.mark.parametrize("key,value", [
    (None, None),
    ("drc_magic", lambda lim: lim["max_drc_errors"] + 1),
    ("drc_klayout", lambda lim: lim["max_drc_errors"] + 1),
    ("lvs", lambda lim: "Final result: Netlists do not match."),
])
def test_assembly_gates_at_and_just_past_their_limits(key, value):
    a = _assembly()
    if key is None:
        assert routability.assembly_gates(a) == []
        return
    a[key] = value(template()["routability"])
    bad = routability.assembly_gates(a)
    assert len(bad) == 1 and key.split("_")[0] in bad[0], bad


def test_assembly_row_changes_with_every_compared_fact():
    a = {"assembly": "tile", "tiles": 1, "luts": 1, "die_um": [80.0, 50.0], "area_um2": 4000.0,
         "area_per_lut_um2": 4000.0, "instances": 500, "drc_magic": 0, "drc_klayout": 0,
         "lvs": "Final result: Circuits match uniquely."}
    row = routability.assembly_row(a)
    for k, v in (("die_um", [80.48, 50.0]), ("instances", 501), ("drc_magic", 1), ("lvs", "Final result: no")):
        assert routability.assembly_row(dict(a, **{k: v})) != row


@pytest.mark.parametrize("area,met", [(None, True), (0.1, False)])
def test_tile_area_goal_at_and_just_past_its_target(area, met):
    """The area-per-LUT4 goal is met at the table's target and unmet 0.1 um2 above it."""
    lim = template()["routability"]
    target = lim["goal_tile_area_per_lut_um2"]
    tile_f = {"block": "tile", "utilization_pct": lim["goal_tile_utilization_pct"], "router_violations": 0,
              "drc_magic": 0, "drc_klayout": 0, "lvs": "Final result: Circuits match uniquely."}
    blocks = [dict(tile_f, block=b, utilization_pct=100, wirelength_um=1, openroad_wall_s=1, openroad_cpu_s=1)
              for b in ("gcd", "lut", "le", "cfgarray")] + [tile_f]
    r = {"blocks": blocks, "assembly": [{"area_per_lut_um2": target + (area or 0)}]}
    goals = {g: ok for g, _, _, ok in routability.goals(r)}
    assert goals["tile area per LUT4 at most"] is met
    assert goals["tile routes clean at a utilization of at least"] is True


def test_table_settings_meet_the_spec():
    """The blocks' utilization settings in the table against the spec values of the same table."""
    lim = template()["routability"]
    assert template()["gcd"]["utilization"] >= lim["min_utilization_pct"]
    assert template()["tile"]["utilization"] >= lim["min_tile_utilization_pct"]
    assert lim["min_tile_utilization_pct"] <= lim["goal_tile_utilization_pct"]
    for name, _ in routability.BLOCKS:
        s = template()[name]
        assert s["vddl_band"] in ("bottom", "middle", "top", "interleaved")
        assert 0 < s["utilization"] < 100 and 0 < s["placement_density"] <= 1


def test_report_rows_are_the_result_rows():
    """A report row is rendered from the facts; a changed fact changes the row (the comparison can fail)."""
    r = {"block": "gcd", "utilization_setting_pct": 75, "utilization_pct": 78.1, "cells": 472, "taps": 10,
         "cell_area_um2": 1.0, "core_area_um2": 2.0, "die_um": [3.0, 4.0], "vddl_rows": [0, 20],
         "router_iterations": 5, "router_violations": 0, "wirelength_um": 100, "drc_magic": 0, "drc_klayout": 0,
         "lvs": "Final result: Circuits match uniquely."}
    row = routability.fact_row(r)
    for k, v in (("router_iterations", 6), ("wirelength_um", 101), ("utilization_pct", 78.2)):
        assert routability.fact_row(dict(r, **{k: v})) != row


def test_missing_flow_home_is_one_line(monkeypatch, tmp_path):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(LatchshiftError) as e:
        routability.gcd(tmp_path / "g")
    assert "FLOW_HOME" in str(e.value) and "\n" not in str(e.value)
    assert not (tmp_path / "g").exists()


def test_unmet_list_takes_unmet_goal_rows_only():
    from latchshift import unmet
    rows = unmet.rows(CASES / "unmet_reports")
    assert len(rows) == 1 and "the second goal 180 s: 200 s" in rows[0], rows
