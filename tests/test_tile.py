"""The logic tile (latchshift.tile) and the 2x2 macro of four abutted tiles (latchshift.macro):

- the tile, placed and routed by the one flow with its VDDL rows interleaved among its VDDH rows, routes at
  the table's utilization ([routability] min_tile_utilization_pct) with zero router violations, Magic DRC
  (full) and the kit's KLayout deck clean and netgen LVS matching its netlist composed from the cells' CDL;
  every cell lies in its kind of row; its build facts are reports/routability.md's row;
- its edges meet when tiles abut: W<k> / E<k> at one height, S / N pins at one x, the met1 / met2 rails and
  met4 straps on the die edges;
- four tiles abutted by klayout.db pass Magic DRC, the KLayout deck and netgen LVS against the macro netlist
  (the tiles' tracks and configuration lines joined across the seams); a macro netlist with one seam not
  joined does not match the layout; the tile's and the macro's rows are the report's.
"""
import re

import pytest

from latchshift import block, fabric, macro, routability, tile, verify
from latchshift.config import template

pytestmark = pytest.mark.xdist_group("tile")


@pytest.fixture(scope="module")
def built():
    return tile.ensure_built()


@pytest.fixture(scope="module")
def assembled(built):
    return macro.ensure_built()


def test_tile_routes_clean_at_the_table_utilization(built):
    f = routability.facts("tile", built)
    assert routability.gates(f) == []
    assert f["utilization_pct"] >= template()["routability"]["min_tile_utilization_pct"]
    assert built["drc_magic"]["count"] == 0 and built["drc_klayout"]["count"] == 0
    assert built["lvs"]["match"], built["lvs"]["verdict"]
    assert built["tap_max_distance_um"] <= template()["tap"]["latchup_max_um"]
    # VDDL rows interleaved with VDDH rows (more than one run of VDDL rows), every cell in its kind of row,
    # and the build facts are the committed report's
    facts = block.def_facts(tile.WORK / f"{tile.TOP}.def")
    assert len(facts["vddl_bands_um"]) > 1 and facts["vddl_bands_um"] == built["facts"]["vddl_bands_um"]
    assert 0 < built["vddl_rows"][0] < built["vddl_rows"][1]
    # in pairs that share a VDDH rail: each run of VDDL rows starts at an unflipped row and is an even
    # number of rows, and VDDH rows lie between the runs
    H = template()["row"]["height"]
    orient = {round(y, 3): o for _, y, o, _, _ in facts["rows"]}
    for y0, y1 in facts["vddl_bands_um"]:
        assert orient[round(y0, 3)] == "N" and round((y1 - y0) / H) % 2 == 0, (y0, y1)
    runs = facts["vddl_bands_um"]
    assert all(b[0] - a[1] >= 2 * H - 1e-6 for a, b in zip(runs, runs[1:]))
    assert routability.check_block("tile", built, tile.WORK / f"{tile.TOP}.def") == []


def test_tile_edges_meet_when_abutted(built):
    """Pins: W<k> and E<k> at one height, each south pin and its north counterpart at one x, all on the
    die edge; supplies: the met1 / met2 rails reach the west and east edges, the met4 straps the south and
    north edges (from the routed DEF)."""
    fp = tile.design()["floorplan"]
    W, H = fp["die"][2], fp["die"][3]
    assert built["facts"]["die_um"] == [W, H]
    pins = {p["name"]: p for p in tile.pins(fp)}
    for k in range(tile.TRACKS):
        assert pins[f"W{k}"]["y"] == pins[f"E{k}"]["y"]
        assert pins[f"W{k}"]["x"] - pins[f"W{k}"]["w"] / 2 == 0
        assert abs(pins[f"E{k}"]["x"] + pins[f"E{k}"]["w"] / 2 - W) < 1e-6
    for s, n in zip([f"S{k}" for k in range(tile.TRACKS)] + tile.SOUTH_IN,
                    [f"N{k}" for k in range(tile.TRACKS)] + tile.NORTH_OUT):
        assert pins[s]["x"] == pins[n]["x"] and pins[s]["y"] - pins[s]["h"] / 2 == 0
        assert abs(pins[n]["y"] + pins[n]["h"] / 2 - H) < 1e-6
    text = (tile.WORK / f"{tile.TOP}.def").read_text()
    dbu = block.def_facts(tile.WORK / f"{tile.TOP}.def")["dbu"]
    # (a VSS strap reaches half a rail beyond the south and north edges, over the VSS rails on those edges)
    num = r"\( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)"
    straps = re.findall(r"met4 \d+ \+ SHAPE STRIPE " + num, text)
    assert len(straps) >= 3 and all(int(y0) <= 0 and int(y1) >= round(H * dbu) for _, y0, _, y1 in straps)
    rails = re.findall(r"met[12] \d+ \+ SHAPE FOLLOWPIN " + num, text)
    assert rails and all(int(x0) == 0 and int(x1) == round(W * dbu) for x0, _, x1, _ in rails)
    # every supply has met4 straps from edge to edge (macro.supply_straps refuses a strap that stops short)
    assert all(macro.supply_straps(fp["die"]).values())


def test_macro_of_four_tiles_is_drc_and_lvs_clean(built, assembled):
    tl, mc = routability.assembly_facts(built, assembled)
    assert routability.assembly_gates(tl) == [] and routability.assembly_gates(mc) == []
    assert mc["die_um"] == [2 * built["facts"]["die_um"][0], 2 * built["facts"]["die_um"][1]]
    assert mc["instances"] == 4 * built["facts"]["instances"]
    for a in (tl, mc):
        assert routability.compare_row(a["assembly"], routability.assembly_row(a), routability.ASSEMBLY_HEADER) == []


def test_macro_lvs_with_a_seam_cut_is_caught(assembled, tmp_path):
    """The macro netlist with track 0 of the west-east seam of row 0 cut (tile (1, 0)'s W0 a net of its
    own) does not match the assembled layout, whose tiles join it by abutment."""
    ref = macro.WORK / "lvs" / f"{macro.TOP}.ref.spice"
    lay = macro.WORK / "lvs" / f"{macro.TOP}.lvs.spice"
    seam = fabric._wire(fabric.node(1, 0, "W", 0))
    insts = [n for c, n, conns in macro.instances() if n.startswith("t10_") and seam in conns.values()]
    assert insts, f"no instance of tile (1, 0) on {seam}"
    lines = []
    for ln in ref.read_text().splitlines():
        if any(ln.startswith(f"X{n} ") for n in insts):
            ln = " ".join("seam_cut" if w == seam else w for w in ln.split())
        lines.append(ln)
    bad = tmp_path / "cut.ref.spice"
    bad.write_text("\n".join(lines) + "\n")
    ok, verdict = verify.netgen(lay, bad, macro.TOP, tmp_path, "macro with a seam cut")
    assert not ok and verdict == "Final result: Netlists do not match.", verdict
    # the same comparison with the netlist as composed matches (the build's verdict, re-run here)
    ok, verdict = verify.netgen(lay, ref, macro.TOP, tmp_path, "macro as composed")
    assert ok, verdict
