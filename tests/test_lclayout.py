"""The lclayout route, rebuilt from the committed results (cells/<cell>/<cell>.lclayout.json) without
running lclayout: the generated tech file against the template, and for every cell whose lclayout
result is clean: Magic DRC (full) and the KLayout deck between taps and in the abutment array, netgen
LVS against the hand-written CDL. Damaged results must be caught."""
import copy
import json

import pytest

from latchshift import cells, lclayout_route, lclayout_tech
from latchshift.config import LatchshiftError, template

# cells whose committed lclayout result is DRC / LVS clean (see reports/lclayout.md)
CLEAN = ["lsc_inv_1", "lsc_inv_2", "lsc_inv_4", "lsc_tiehi", "lsc_tielo"]


def test_tech_file_from_template(tmp_path):
    from lclayout import tech_util
    path = lclayout_tech.write(tmp_path / "tech.py")
    tech = tech_util.load_tech_file(str(path))
    t, r = template(), lclayout_tech.rules()
    nm = lclayout_tech.nm
    assert tech.unit_cell_height == nm(t["row"]["height"])
    assert tech.transistor_offset_y == nm(t["devices"]["n_bot"])
    assert tech.unit_cell_height - tech.transistor_offset_y == nm(t["devices"]["p_top"])
    assert tech.power_rail_width == nm(t["rails"]["li1_width"])
    assert tech.gate_length == nm(t["devices"]["gate_length"])
    assert tech.gate_extension >= nm(r["gate_ext"])
    for y in (0.0, t["devices"]["pc_low"], t["devices"]["pc_high"], t["row"]["height"]):
        assert nm(y) in tech.grid_ys
    # every routing row between the diffusions lies in the npc band with the licon enclosure
    for y in tech.grid_ys:
        if nm(t["devices"]["n_top"]) < y < nm(t["devices"]["p_bot"]):
            assert nm(t["wells"]["npc_bot"] + r["npc_licon_enc"]) <= y - nm(r["licon"]) // 2
            assert y + nm(r["licon"]) // 2 <= nm(t["wells"]["npc_top"] - r["npc_licon_enc"])
    # a diffusion break (one empty gate pitch) keeps diff_space
    uw = tech.unit_cell_width
    w = uw + nm(r["licon"]) + 2 * nm(r["licon_diff_enc"])
    assert 2 * uw - w >= nm(r["diff_space"])
    assert tech.minimum_enclosure[("metal1", "ndiff_contact")] == nm(r["li_licon_enc_1dir"])


def test_out_of_reach_refused():
    for c in ("lsc_invl_1", "lsc_tap", "lsc_fill_1"):
        with pytest.raises(LatchshiftError):
            lclayout_route.lclayout_input(c)


@pytest.mark.parametrize("check", lclayout_route.CHECK_NAMES)
@pytest.mark.parametrize("cell", CLEAN)
def test_lclayout_cell(cell, check):
    res = lclayout_route.check_one(cell, check)
    assert res["ok"], f"{cell}: lclayout {check}: {json.dumps(res, default=str)}"


def test_lclayout_width_whole_sites():
    site = template()["row"]["site_width"]
    for cell in CLEAN:
        w = lclayout_route.canvas(cell).width
        assert abs(w / site - round(w / site)) < 1e-9, (cell, w)


def _raw(cell="lsc_inv_1"):
    return copy.deepcopy(lclayout_route.load(cell))


def test_damaged_li_spacing_caught():
    raw = _raw()
    rail = template()["rails"]["li1_width"] * 1000 / 2
    top = template()["row"]["height"] * 1000 - rail
    x0, y0, x1, y1 = next(b for b in raw["shapes"]["li1"] if b[1] > rail and b[3] < top)   # not a rail
    # a li1 piece 0.1 um beside it: li.3 (0.17) broken
    raw["shapes"]["li1"].append([x1 + 100, y0, x1 + 270, y1])
    with pytest.raises(LatchshiftError, match="li1 spacing"):
        lclayout_route.canvas("lsc_inv_1", raw)


def test_shape_outside_cell_caught():
    raw = _raw()
    x0, y0, x1, y1 = raw["shapes"]["diff"][0]
    raw["shapes"]["diff"][0] = [x0 - 400, y0, x1, y1]
    with pytest.raises(LatchshiftError, match="outside the cell"):
        lclayout_route.canvas("lsc_inv_1", raw)


def test_damaged_input_contact_caught_by_lvs(tmp_path):
    raw = _raw()
    poly = lclayout_route._region_from_boxes(raw["shapes"]["poly"])
    diff = lclayout_route._region_from_boxes(raw["shapes"]["diff"])
    keep = []
    for b in raw["shapes"]["licon1"]:
        reg = lclayout_route._region_from_boxes([b])
        on_poly_only = not reg.interacting(poly).is_empty() and reg.interacting(diff).is_empty()
        if not on_poly_only:
            keep.append(b)
    assert len(keep) == len(raw["shapes"]["licon1"]) - 1      # the one input contact removed
    raw["shapes"]["licon1"] = keep
    res = lclayout_route.check_one("lsc_inv_1", "lvs", raw, tmp_path)
    assert not res["ok"], res


def test_stale_result_refused(tmp_path):
    raw = _raw()
    raw["tech_digest"] = "0" * 16
    p = tmp_path / "lsc_inv_1.lclayout.json"
    p.write_text(json.dumps(raw))
    with pytest.raises(LatchshiftError, match="another lclayout tech file"):
        lclayout_route.load("lsc_inv_1", p)
