"""Views of the logic element macro (latchshift.le_views): LEF, Liberty, Verilog with specify.

- the committed Verilog model is the one the truth-table tests run (templates/le_model.v.j2) and has a
  specify block with the I -> O and CLK -> O paths and the setup / hold checks;
- the committed LEF equals the one written from a fresh build; every signal pin sits on the die edge
  over a label of its own name in the merged GDS (the name netgen LVS matched as the port); every
  shape of the macro on li1 .. met4 lies under the LEF's obstruction or in a pin of its layer, and no
  obstruction touches a pin of its layer; OpenROAD reads it;
- the committed Liberty files parse (liberty-parser and OpenSTA), carry both supplies, every pin of the
  LEF and the Verilog model, and arcs that grow with the load; a delay re-simulated off the grid on
  the fresh extracted macro agrees with the table within the library's tolerance; each setup and hold
  value lies inside its search bracket, passes when re-simulated one bisection step beyond and fails 50 ps
  inside; a halved delay table is caught.
"""
import re
import shutil
import subprocess

from pathlib import Path

import numpy as np
import pytest

from latchshift import block, le, le_views, liberty
from latchshift.config import BUILD, template

OUT = BUILD / "test_le"          # the same build as tests/test_le.py (shared, built once)


@pytest.fixture(scope="module")
def macro():
    return le.ensure_built(OUT)


def test_verilog_is_committed_and_has_specify():
    text = le_views.VERILOG_PATH.read_text()
    assert text == le_views.verilog_text(), "run: python -m latchshift.le_views verilog"
    spec = re.search(r"specify(.*?)endspecify", text, re.S).group(1)
    for i in range(4):
        assert f"(I{i} => O)" in spec and f"$setuphold(posedge CLK, I{i}" in spec
    assert "(posedge CLK => (O +: y))" in spec


def test_lef_equals_a_fresh_one(macro):
    assert le_views.LEF_PATH.read_text() == le_views.lef_text(macro), "run: python -m latchshift.le_views lef"


def _layout(macro):
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(macro["gds"])
    geo = le_views.def_geometry(Path(macro["gds"]).with_suffix(".def"))
    return kdb, ly, ly.cell(le.TOP), round(1 / ly.dbu), geo


def test_lef_pins_are_the_lvs_ports_on_the_die_edge(macro):
    kdb, ly, top, g, geo = _layout(macro)
    x0, y0, x1, y1 = geo["die"]
    assert set(geo["pins"]) == set(le.ports())
    labels = {}
    for layer in ("met3", "met4"):
        idx = ly.find_layer(block.GDS_LAYERS[layer][0], block.LABEL_DATATYPE)
        it = top.begin_shapes_rec(idx)
        while not it.at_end():
            if it.shape().is_text():
                p = it.trans() * it.shape().text.trans.disp
                labels.setdefault(it.shape().text.string, []).append((layer, p.x / g, p.y / g))
            it.next()
    for name, (layer, r, _) in geo["pins"].items():
        on_edge = (abs(r[0] - x0) < 1e-6 or abs(r[2] - x1) < 1e-6 or abs(r[1] - y0) < 1e-6 or abs(r[3] - y1) < 1e-6)
        assert on_edge, (name, r)
        assert any(ly_ == layer and r[0] <= x <= r[2] and r[1] <= y <= r[3] for ly_, x, y in labels.get(name, [])), \
            (name, layer, r, labels.get(name))
    assert macro["lvs"]["match"]


def test_lef_obstruction_covers_the_wiring_and_spares_the_pins(macro):
    kdb, ly, top, g, geo = _layout(macro)
    obs_text = le_views.LEF_PATH.read_text().split("  OBS", 1)[1]
    ox, oy = geo["die"][0], geo["die"][1]
    box = lambda r: kdb.Box(*(round(v * g) for v in r))
    for layer in le_views.OBS_LAYERS:
        rects = re.search(rf"LAYER {layer} ;\n(.*?)(?=\n    LAYER|\n  END)", obs_text, re.S).group(1)
        obs = kdb.Region()
        for r in re.findall(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", rects):
            a, b, c, d = (float(v) for v in r)
            obs.insert(box((a + ox, b + oy, c + ox, d + oy)))
        pins = kdb.Region()
        for ly_, r, _ in geo["pins"].values():
            if ly_ == layer:
                pins.insert(box(r))
        for straps in geo["straps"].values():
            for ly_, r in straps:
                if ly_ == layer:
                    pins.insert(box(r))
        drawn = kdb.Region(top.begin_shapes_rec(ly.find_layer(*block.GDS_LAYERS[layer][:2]))).merged()
        assert not drawn.is_empty(), layer
        uncovered = drawn - obs - pins
        assert uncovered.is_empty(), (layer, [str(p) for p in list(uncovered.each())[:3]])
        assert (obs & pins).is_empty(), layer


def test_openroad_reads_the_lef(tmp_path):
    tech = block.kit_tech_lef()
    tcl = tmp_path / "read.tcl"
    tcl.write_text(f"read_lef {tech}\nread_lef {le_views.LEF_PATH}\n"
                   f"set m [[ord::get_db] findMaster {le.TOP}]\nputs \"SIZE [$m getWidth] [$m getHeight]\"\n"
                   f"puts \"PINS [llength [$m getMTerms]]\"\nexit\n")
    r = subprocess.run(["openroad", "-no_init", "-exit", str(tcl)], capture_output=True, text=True, cwd=tmp_path)
    assert "[ERROR" not in r.stdout + r.stderr, r.stdout[-2000:]
    assert f"PINS {len(le.ports()) + 3}" in r.stdout, r.stdout[-2000:]


# ----- Liberty ---------------------------------------------------------------------------------------
CORNERS = list(template()["corners"])


@pytest.mark.parametrize("corner", CORNERS)
def test_liberty_parses_with_both_supplies_and_every_pin(corner):
    lib = liberty.parse(le_views.lib_path(corner))
    cell = liberty.cell_group(lib, le.TOP)
    pgs = {str(g.args[0]).strip('"') for g in cell.get_groups("pg_pin")}
    assert pgs == {"VDDH", "VDDL", "VSS"}
    pins = {str(g.args[0]).strip('"') for g in cell.get_groups("pin")}
    assert pins == set(le.ports())
    vpins = set(re.search(r"module le \((.*?)\n`ifdef", le_views.VERILOG_PATH.read_text(), re.S).group(1)
                .replace(",", " ").split())
    assert vpins == pins
    for p in le.INPUTS:
        assert float(liberty.pin_group(cell, p).get("capacitance")) > 0
    for pin in le.SELECTS + ["CLK"]:
        t = liberty.arc_groups(lib, le.TOP, pin, "O")[0]
        for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            _, _, v = liberty.table(t, k)
            assert (v > 0).all(), (pin, k)
            assert (np.diff(v, axis=1) > 0).all(), (pin, k)          # grows with the load
    s = template()["le"]
    for i in range(4):
        gs = {str(g.get("timing_type")): g for g in liberty.pin_group(cell, f"I{i}").get_groups("timing")}
        assert set(gs) == {"setup_rising", "hold_rising"}
        for kind in ("setup", "hold"):
            lo, hi = s[f"lib_{kind}_bracket_ns"]
            for e in ("rise", "fall"):    # strictly inside the bracket whose ends were seen to fail / pass
                v = float(gs[f"{kind}_rising"].get_group(f"{e}_constraint").get_array("values").ravel()[0])
                assert lo < v < hi, (i, kind, e, v)


def test_opensta_reads_the_liberty(tmp_path):
    for corner in CORNERS:
        tcl = tmp_path / f"{corner}.tcl"
        tcl.write_text(f"read_liberty {le_views.lib_path(corner)}\nreport_lib_cell {le.TOP}\nexit\n")
        r = subprocess.run(["sta", "-no_init", "-exit", str(tcl)], capture_output=True, text=True, cwd=tmp_path)
        out = r.stdout + r.stderr
        assert r.returncode == 0 and "Error" not in out and "O output" in out, out[-2000:]


def _resim_point():
    ls = le_views.lib_settings()
    f = template()["characterisation"]["resim_fraction"]
    sl = ls["slews"][1] + f * (ls["slews"][2] - ls["slews"][1])
    ld = ls["loads"][1] + f * (ls["loads"][2] - ls["loads"][1])
    return sl, ld


def _resim_check(lib, m, sl, ld):
    tol = template()["characterisation"]["resim_tolerance"]
    bad = []
    for pin, pre in [(f"I{i}", f"c{i}") for i in range(4)] + [("CLK", "r")]:
        t = liberty.arc_groups(lib, le.TOP, pin, "O")[0]
        for k, key in (("cell_rise", f"d_{pre}_0_r"), ("cell_fall", f"d_{pre}_0_f")):
            want = liberty.bilinear(*liberty.table(t, k), sl, ld)
            got = m["delay"][key]
            if abs(got - want) > tol * want:
                bad.append((pin, k, got, want))
    return bad


@pytest.fixture(scope="module")
def resim(macro):      # the tests using it share one xdist group: one worker, one work folder
    sl, ld = _resim_point()
    d = OUT / "views_resim"
    shutil.rmtree(d, ignore_errors=True)
    return sl, ld, le_views.grid_point("tt", ld, le.built(OUT)["pex_netlist"], d, slews=[sl])


@pytest.mark.xdist_group("le_views_resim")
def test_delays_resimulated_off_grid_agree(resim):
    sl, ld, m = resim
    lib = liberty.parse(le_views.lib_path("tt"))
    assert _resim_check(lib, m, sl, ld) == []


@pytest.mark.xdist_group("le_views_resim")
def test_halved_delay_table_is_caught(resim, tmp_path):
    sl, ld, m = resim
    text = le_views.lib_path("tt").read_text()
    head, rest = text.split('related_pin : "I2";', 1)
    table, tail = rest.split("rise_transition", 1)          # I2's cell_rise: its values halved
    index, values = table.split("values (", 1)
    values = re.sub(r"\d+\.\d+", lambda x: f"{float(x.group()) / 2:g}", values)
    bad_lib = tmp_path / "halved.lib"
    bad_lib.write_text(head + 'related_pin : "I2";' + index + "values (" + values + "rise_transition" + tail)
    bad = _resim_check(liberty.parse(bad_lib), m, sl, ld)
    assert [b[:2] for b in bad] == [("I2", "cell_rise")]


def test_setup_and_hold_hold_when_resimulated(macro):
    """Each committed setup / hold value is the passing end of a bisection to lib_bisect_ps: on the fresh
    extracted macro at tt the trial passes one resolution beyond it (bisection noise aside) and fails
    50 ps inside it."""
    lib = liberty.parse(le_views.lib_path("tt"))
    cell = liberty.cell_group(lib, le.TOP)
    pts = []
    for kind, i, e in le_views.TRIALS:
        g = [x for x in liberty.pin_group(cell, f"I{i}").get_groups("timing")
             if str(x.get("timing_type")) == f"{kind}_rising"][0]
        v = float(g.get_group(f"{'rise' if e == 'r' else 'fall'}_constraint").get_array("values").ravel()[0])
        pts += [((kind, i, e), v + template()["le"]["lib_bisect_ps"] / 1000), ((kind, i, e), v - 0.05)]
    ls = le_views.lib_settings()
    d = OUT / "views_constraints"
    shutil.rmtree(d, ignore_errors=True)
    got = le_views.trial_results("tt", pts, le.built(OUT)["pex_netlist"], d, ls["loads"][len(ls["loads"]) // 2],
                                 "resim")
    assert got == [True, False] * len(le_views.TRIALS), list(zip(pts, got))
