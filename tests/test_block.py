"""The routed OpenROAD block (flow/block.v through templates/flow.tcl.j2): zero DRC on both decks, LVS match,
every logic and tie cell used, taps within the latch-up distance; damaged copies of the routed GDS
(a met1 sliver; the VDDL via stacks removed) must fail DRC and LVS."""
from pathlib import Path

import gdstk
import pytest

from latchshift import block, cells, routability, verify
from latchshift.config import BUILD, LatchshiftError, template

CASES = Path(__file__).parent / "cases"
ROW_KINDS = ("inv", "buf", "tiehi", "tielo")     # the logic and tie row cells flow/block.v must use


def test_block_flow_drc_lvs_and_damage():
    # one test: the flow writes one build/block/ folder, so it must not run twice in parallel
    d = BUILD / "block"
    with block.locked(d):
        check_block(d)


def check_block(d):
    r = block.run_block(d)
    t = template()
    assert r["drc_magic"]["count"] == 0, r["drc_magic"]
    assert r["drc_klayout"]["count"] == 0, r["drc_klayout"]
    assert r["lvs"]["match"], r["lvs"]
    assert r["router_violations"] == 0
    # OpenSTA timed the block with each of our Liberty files; the slow corner is slower
    assert sorted(r["sta"]) == sorted(p.stem.split("__")[-1] for p in (block.ROOT / "lib").glob("*.lib"))
    for v in r["sta"].values():
        assert v["max_arrival_ns"] > v["min_arrival_ns"] > 0
    tt = next(v for k, v in r["sta"].items() if k.startswith("tt"))
    ss = next(v for k, v in r["sta"].items() if k.startswith("ss"))
    assert ss["max_arrival_ns"] > tt["max_arrival_ns"]
    # the VDDL cells in VDDL rows only, with the track variants of taps and fillers there (from the DEF)
    facts = block.def_facts(d / "block.def")
    assert len(facts["vddl_bands_um"]) == 1 and block.row_kind_violations(facts) == []
    assert r["vddl_rows"][0] >= 1 and r["vddl_rows"][0] < r["vddl_rows"][1]
    # its build facts are the committed report's (reports/routability.md)
    assert routability.compare("block", r) == []
    used = set(r["facts"]["by_master"])
    for n in cells.names():
        if cells.get(n).kind in ROW_KINDS + ("tap",):
            assert n in used, f"{n} not in the block"
    assert any(cells.get(m).kind == "fill" for m in used)
    assert r["tap_max_distance_um"] <= t["tap"]["latchup_max_um"]
    assert r["reference"]["instances"] == sum(n for m, n in r["facts"]["by_master"].items()
                                              if cells.get(m).kind not in ("tap", "fill"))
    # the report renders from this result (written to build/, the committed one is the lead's)
    text = block.report(d / "result.json", d / "block.md")
    assert "| Magic DRC (full) | 0 errors |" in text and "Circuits match uniquely" in text

    gds = d / "block.gds"
    # damage 1: a 0.10 um met1 square in the top cell -> both decks report it
    dd = d / "damaged_drc"
    dd.mkdir()
    lib = gdstk.read_gds(str(gds))
    top = next(c for c in lib.cells if c.name == block.TOP)
    top.add(gdstk.rectangle((1.0, 1.0), (1.1, 1.1), layer=68, datatype=20))
    bad = dd / "block.gds"
    lib.write_gds(str(bad))
    (dd / "magic").mkdir()
    (dd / "klayout").mkdir()
    assert verify.drc_magic_file(bad, block.TOP, dd / "magic", "damaged block")[0] > 0
    assert verify.drc_klayout_file(bad, block.TOP, dd / "klayout", "damaged block")[0] > 0

    # damage 2: the via stacks from the VDDL straps down to the VDDL rows' met2 rails removed
    dl = d / "damaged_lvs"
    dl.mkdir()
    lib = gdstk.read_gds(str(gds))
    top = next(c for c in lib.cells if c.name == block.TOP)
    H, vy = t["row"]["height"], t["vddl"]["y"]
    (y0, y1), = facts["vddl_bands_um"]
    ys = [y + (H - vy if o == "FS" else vy) for _, y, o, _, _ in r["facts"]["rows"] if y0 - 1e-6 <= y < y1 - 1e-6]
    cut = [ref for ref in top.references if any(abs(ref.origin[1] - y) < 1e-4 for y in ys)]
    assert len(cut) >= len(ys)
    top.remove(*cut)
    bad = dl / "block.gds"
    lib.write_gds(str(bad))
    lvs_net, _ = verify.extract(bad, block.TOP, dl, "damaged block")
    ok, verdict = verify.netgen(lvs_net, d / "lvs" / "block.ref.spice", block.TOP, dl, "damaged block")
    assert not ok, verdict


@pytest.mark.parametrize("case,why", [("block_unknown_cell.v", "cannot read"),
                                      ("block_open_pin.v", "connects ['Y']"),
                                      ("block_case_clash.v", "differ only in case")])
def test_bad_netlist_is_refused(tmp_path, case, why):
    out = tmp_path / "blk"
    with pytest.raises(LatchshiftError) as e:
        block.run_block(out, CASES / case)
    assert case in str(e.value) and why in str(e.value) and "\n" not in str(e.value)
    assert not out.exists()


def test_row_kind_check_catches_a_cell_in_the_wrong_row():
    """row_kind_violations reads the DEF's facts: a VDDL cell just above the VDDL band, a VDDH cell at its
    last row, a plain tap inside it and a track tap outside it are each caught; the same cells one row over
    pass."""
    H = template()["row"]["height"]
    band = [[10 * H, 14 * H]]
    good = {"vddl_bands_um": band, "placed": [("a", "lsc_invl_1", 0.0, 13 * H, "N"), ("b", "lsc_inv_1", 0.0, 14 * H, "N"),
                                             ("c", "lsc_tapl", 0.0, 10 * H, "N"), ("d", "lsc_tap", 0.0, 9 * H, "N")]}
    assert block.row_kind_violations(good) == []
    for i, y in ((0, 14 * H), (1, 13 * H), (2, 9 * H), (3, 10 * H)):
        bad = dict(good, placed=list(good["placed"]))
        n, m, x, _, o = bad["placed"][i]
        bad["placed"][i] = (n, m, x, y, o)
        assert len(block.row_kind_violations(bad)) == 1, (i, y)
    assert block.row_kind_violations({"vddl_bands_um": [], "placed": [("a", "lsc_invl_1", 0.0, 0.0, "N")]})
    # interleaved VDDL rows (two runs, a VDDH row between them): a VDDH cell in that row passes, a VDDL
    # cell there fails, a VDDL cell in the second run passes
    two = [[10 * H, 12 * H], [13 * H, 15 * H]]
    ok = {"vddl_bands_um": two, "placed": [("a", "lsc_inv_1", 0.0, 12 * H, "N"), ("b", "lsc_invl_1", 0.0, 14 * H, "N")]}
    assert block.row_kind_violations(ok) == []
    assert len(block.row_kind_violations(dict(ok, placed=[("a", "lsc_invl_1", 0.0, 12 * H, "N")]))) == 1
    assert len(block.row_kind_violations(dict(ok, placed=[("b", "lsc_inv_1", 0.0, 14 * H, "N")]))) == 1


def test_tap_gaps_measure_row_ends_and_between_taps():
    site = template()["row"]["site_width"]
    tw = template()["tap"]["width_sites"] * site
    facts = {"rows": [(0.0, 0.0, "N", 100, site)],
             "placed": [("t0", "lsc_tap", 10.0, 0.0, "N"), ("t1", "lsc_tap", 30.0, 0.0, "N")]}
    g = block.tap_gaps(facts)[0.0]
    assert g == round(max(10.0, 100 * site - 30.0 - tw, (20.0 - tw) / 2), 3)
    facts["placed"] = []
    assert block.tap_gaps(facts)[0.0] == float("inf")
