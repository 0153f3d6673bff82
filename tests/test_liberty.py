"""Liberty files and datasheets from our own ngspice characterisation.

- every committed Liberty parses (liberty-parser) and holds what the library promises (pg pins,
  related power pins per supply, areas from the layout, tables, physical-only tap/fill, tie functions);
- OpenSTA reads each one and reports every cell without a warning or an error;
- the committed Liberty is the regenerated one (characterisation cached under build/char_cache/);
- one arc per cell and corner re-simulated off the grid matches the tables' bilinear interpolation
  within the template's resim_tolerance, and a copy with one delay value halved is caught;
- the committed datasheets are the generated ones.
"""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from latchshift import cells, characterise, datasheet, layout, liberty
from latchshift.config import BUILD, LatchshiftError, template

CORNERS = list(template()["corners"])
ROW = characterise.row_cells()
LOGIC = [n for n in ROW if cells.get(n).kind in characterise.LOGIC]
WORK = BUILD / "test_liberty"


def _name(g) -> str:
    return str(g.args[0]).strip('"')


def _work(sub: str) -> Path:
    d = WORK / sub
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    return d


@pytest.mark.parametrize("corner", CORNERS)
def test_liberty_parses_and_is_complete(corner):
    path = liberty.lib_path(corner)
    lib = liberty.parse(path)
    c = template()["corners"][corner]
    assert _name(lib) == liberty.lib_name(corner) == path.stem
    vm = {str(v.value[0]).strip('"'): float(v.value[1]) for v in lib.attributes if v.name == "voltage_map"}
    assert vm == {"VDDH": c["vddh"], "VDDL": c["vddl"], "VSS": 0.0, "VPB": c["vddh"], "VNB": 0.0}
    s = characterise.settings()
    for side in ("rise", "fall"):
        assert float(lib[f"slew_lower_threshold_pct_{side}"]) == s["slew_lower_pct"]
        assert float(lib[f"slew_upper_threshold_pct_{side}"]) == s["slew_upper_pct"]
        assert float(lib[f"input_threshold_pct_{side}"]) == s["delay_pct"]
    assert sorted(_name(g) for g in lib.get_groups("cell")) == ROW
    H = template()["row"]["height"]
    for n in ROW:
        cell = cells.get(n)
        g = liberty.cell_group(lib, n)
        assert float(g["area"]) == pytest.approx(layout.canvas(cell).width * H, rel=1e-3), n
        pg = {_name(p): str(p["pg_type"]) for p in g.get_groups("pg_pin")}
        assert pg == {"VDDH": "primary_power", "VDDL": "primary_power", "VSS": "primary_ground",
                      "VPB": "nwell", "VNB": "pwell"}, n
        pins = {_name(p): p for p in g.get_groups("pin")}
        assert sorted(pins) == sorted(cell.inputs + cell.outputs), n
        for p in pins.values():
            assert str(p["related_power_pin"]).strip('"') == cell.supply, (n, _name(p))
            assert str(p["related_ground_pin"]).strip('"') == "VSS", (n, _name(p))
        assert float(g["cell_leakage_power"]) >= 0, n
        if cell.kind in ("tap", "fill"):
            assert str(g["is_physical_only"]) == "true" and str(g["dont_use"]) == "true", n
        elif cell.kind in ("tiehi", "tielo"):
            (o,) = cell.outputs
            assert str(pins[o]["function"]).strip('"') == ("1" if cell.kind == "tiehi" else "0"), n
        else:
            whens = sorted(str(x["when"]).strip('"') for x in g.get_groups("leakage_power"))
            assert whens == sorted(["A", "!A"]), n
            assert float(pins["A"]["capacitance"]) > 0, n
            tabs = liberty.arc_tables(lib, n)
            slews, loads = characterise.grid(cell)
            for k, (i1, i2, v) in tabs.items():
                assert len(i1) >= 5 and len(i2) >= 5, (n, k)
                assert list(i1) == pytest.approx(slews) and list(i2) == pytest.approx(loads), (n, k)
                if k in liberty.DELAYS:
                    assert (v > 0).all(), (n, k)
            # more load, more delay: the tables are not noise
            for k in liberty.DELAYS:
                assert (tabs[k][2][:, -1] > tabs[k][2][:, 0]).all(), (n, k)


@pytest.mark.parametrize("corner", CORNERS)
def test_opensta_reads_liberty(corner):
    path = liberty.lib_path(corner)
    d = _work(f"sta_{corner}")
    lib = liberty.lib_name(corner)
    script = d / "read.tcl"
    script.write_text(f"read_liberty {path}\n" + "".join(f"report_lib_cell {lib}/{n}\n" for n in ROW))
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                       timeout=300, stdin=subprocess.DEVNULL)
    out = p.stdout + p.stderr
    (d / "sta.log").write_text(out)
    assert p.returncode == 0, out[-2000:]
    bad = [l for l in out.splitlines() if re.search(r"\b(warning|error)\b", l, re.I)]
    assert not bad, bad[:5]
    for n in ROW:
        assert re.search(rf"^Cell {n}$", out, re.M), (n, out[-2000:])
    for n in LOGIC:
        block = out.split(f"Cell {n}\n", 1)[1].split("\nCell ", 1)[0]
        assert "A -> Y" in block and "combinational" in block, (n, block)


def test_opensta_check_can_fail():
    """The warning/error scan above sees a damaged Liberty."""
    d = _work("sta_damaged")
    text = liberty.lib_path(CORNERS[0]).read_text().replace("pg_type : nwell;", "pg_type : nwel;", 1)
    bad = d / "damaged.lib"
    bad.write_text(text)
    (d / "read.tcl").write_text(f"read_liberty {bad}\n")
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(d / "read.tcl")], capture_output=True,
                       text=True, timeout=300, stdin=subprocess.DEVNULL)
    assert re.search(r"\b(warning|error)\b", p.stdout + p.stderr, re.I)


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_liberty_is_regenerated_one(corner):
    d = _work(f"regen_{corner}")
    (path,) = liberty.generate(d, [corner])
    committed = liberty.lib_path(corner)
    assert committed.is_file(), f"{committed} missing: run python -m latchshift.views liberty"
    assert path.read_text() == committed.read_text(), \
        f"{committed} differs from the regenerated {path}: run python -m latchshift.views liberty"


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", LOGIC)
def test_off_grid_resimulation_matches_tables(cell, corner):
    rows = liberty.resim_check(liberty.lib_path(corner), cell, corner)
    assert len(rows) == len(liberty.DELAYS)
    bad = [r for r in rows if not r[3]]
    assert not bad, bad


def _halve_nearest_cell_rise(text: str, cell: str) -> str:
    """Halve the cell_rise entry of cell nearest the off-grid point (grid indices 3, 3)."""
    start = text.index(f'cell ("{cell}")')
    k = text.index("cell_rise (", start)
    v = text.index("values (", k)
    rows_end = text.index(");", v)
    rows = re.findall(r'"([^"]*)"', text[v:rows_end])
    vals = rows[3].split(", ")
    vals[3] = liberty.num(float(vals[3]) / 2)
    new_row = ", ".join(vals)
    seg = text[v:rows_end]
    i = seg.index(f'"{rows[3]}"')
    seg = seg[:i] + f'"{new_row}"' + seg[i + len(rows[3]) + 2:]
    return text[:v] + seg + text[rows_end:]


def test_halved_delay_is_caught():
    cell, corner = "lsc_inv_1", CORNERS[0]
    d = _work("damaged_lib")
    bad = d / liberty.lib_path(corner).name
    text = liberty.lib_path(corner).read_text()
    damaged = _halve_nearest_cell_rise(text, cell)
    assert damaged != text
    bad.write_text(damaged)
    rows = {r[0]: r for r in liberty.resim_check(bad, cell, corner, step=f"resim_{corner}_damaged")}
    assert not rows["cell_rise"][3], rows["cell_rise"]
    assert all(rows[k][3] for k in ("cell_fall", "rise_transition", "fall_transition")), rows


def test_off_grid_point_is_off_grid():
    for n in LOGIC:
        sl, ld = liberty.off_grid_point(n)
        slews, loads = characterise.grid(cells.get(n))
        assert sl not in slews and ld not in loads
        assert slews[0] < sl < slews[-1] and loads[0] < ld < loads[-1]


def test_committed_datasheets_are_generated_ones():
    files = datasheet.outputs()
    assert sorted(p.parent.name for p in files) == ROW
    for path, body in files.items():
        assert path.is_file(), f"{path} missing: run python -m latchshift.views datasheets"
        assert path.read_text() == body, f"{path} differs: run python -m latchshift.views datasheets"
        assert f"../../build/datasheets/{path.parent.name}.svg" in body


def test_bad_inputs_are_one_line_errors():
    for call in (lambda: characterise.characterise("lsc_nope", "tt"),
                 lambda: characterise.characterise("lsc_inv_1", "ff"),
                 lambda: liberty.parse(WORK / "no_such.lib")):
        with pytest.raises(LatchshiftError) as e:
            call()
        assert "\n" not in str(e.value)
    garbage = Path(__file__).parent / "cases" / "liberty_unclosed.lib"
    with pytest.raises(LatchshiftError) as e:
        liberty.parse(garbage)
    assert "\n" not in str(e.value) and garbage.name in str(e.value)


def test_extraction_order_does_not_change_the_deck():
    """Magic's capacitor order and node order vary between runs; the characterisation netlist does not."""
    cases = Path(__file__).parent / "cases"
    d = _work("canonical")
    a = characterise.canonical_netlist(cases / "pex_order_a.spice", d / "a.spice").read_text()
    b = characterise.canonical_netlist(cases / "pex_order_b.spice", d / "b.spice").read_text()
    assert a == b
    assert a.count("\nC") == 3 and a.count("\nX") == 2
    assert (cases / "pex_order_a.spice").read_text() != (cases / "pex_order_b.spice").read_text()
