"""Library-wide facts: names, views present, the template's own consistency."""
import re

from latchshift import lcff, cells, layout
from latchshift.config import template

EXPECTED = {"inv": 3, "buf": 3, "tiehi": 1, "tielo": 1, "tap": 2, "fill": 8}


def test_row_cells_present():
    kinds = {}
    for n in cells.names():
        c = cells.get(n)
        kinds.setdefault((c.kind, c.supply), []).append(n)
    for kind, count in EXPECTED.items():
        assert len(kinds.get((kind, "VDDH"), [])) == count, (kind, kinds)
    for kind in ("inv", "buf"):       # three drives on VDDL with VDDL inputs
        same = [n for n in kinds.get((kind, "VDDL"), []) if cells.get(n).pin_supply("A") == "VDDL"]
        assert len(same) == 3, (kind, same)
    # and one VDDL inverter made for a VDDH input (a configuration latch's Q into the LUT)
    down = [n for n in kinds.get(("inv", "VDDL"), []) if cells.get(n).pin_supply("A") == "VDDH"]
    assert down == ["lsc_invlh_1"], down
    assert kinds.get(("buf", "VDDL"), []) and all(cells.get(n).pin_supply("A") == "VDDL" for n in kinds[("buf", "VDDL")])
    # fillers and taps in both row kinds: without the VDDL track (VDDH rows) and with it (VDDL rows)
    for track in (False, True):
        sites = sorted(cells.get(n).params["sites"] for n in kinds[("fill", "VDDH")]
                       if cells.get(n).vddl_track == track)
        assert sites == [1, 2, 4, 8], (track, sites)
        assert len([n for n in kinds[("tap", "VDDH")] if cells.get(n).vddl_track == track]) == 1


def test_every_cell_has_its_views():
    prefix = template()["library"]["prefix"]
    for n in cells.names():
        c = cells.get(n)
        assert n.startswith(prefix) and not n.startswith("sky130")
        assert c.cdl_path.is_file() and c.verilog_path.is_file()
        sub = c.netlist()
        v = c.verilog_path.read_text()
        assert re.search(rf"module\s+{n}\b", v)
        assert "`ifdef USE_POWER_PINS" in v
        for p in c.inputs + c.outputs:
            assert p in sub.ports, (n, p)


def test_lvt_exactly_where_gates_see_vddl_signals():
    """NMOS is lvt iff its gate sees a VDDL-swing signal; PMOS of VDDL cells never touch VDDH."""
    for n in cells.names():
        c = cells.get(n)
        sub = c.netlist()
        nets = {t for d in sub.devices for t in (d.d, d.g, d.s)}
        # VDDL-swing nets: every net of a VDDL cell; in a VDDH cell with VDDL inputs, the inputs and the nodes
        # its VDDL-powered stages drive (a level-converting flip-flop's D inverter: DB)
        if c.supply == "VDDL":       # but a routing cell's selects from configuration latches (pin_supply VDDH)
            vddl_nets = nets - {p for p in c.inputs if c.pin_supply(p) == "VDDH"}
        elif c.input_supply == "VDDL":
            low = lcff.vddl_nets(sub, c.inputs)
            vddl_nets = low | lcff.lifted_nets(sub, low)
        else:
            vddl_nets = set()
        for d in sub.devices:
            if d.kind == "n":
                assert d.model.endswith("_lvt") == (d.g in vddl_nets), (n, d.name)
            elif c.supply == "VDDL":   # its body, VPB, is biased at VDDH; source and drain never
                assert "VDDH" not in (d.s, d.d), (n, d.name)


def test_cell_widths_are_whole_sites_and_rails_match_template():
    t = template()
    site, H = t["row"]["site_width"], t["row"]["height"]
    for n in cells.names():
        c = cells.get(n)
        cv = layout.canvas(c)
        assert abs(cv.width / site - round(cv.width / site)) < 1e-6, n
        boundary = [s for s in cv.shapes if s[0] == "prBoundary"]
        assert boundary == [("prBoundary", 0.0, 0.0, cv.width, H)], n
        assert ("VDDL" in cv.pins) == c.vddl_track, n
        if not c.vddl_track:     # met2 is the router's: at most a cell's own short internal wires
            continue
        vddl = cv.pins["VDDL"][0]
        assert vddl[0] == "met2" and abs((vddl[2] + vddl[4]) / 2 - t["vddl"]["y"]) < 1e-9, n
        assert abs(vddl[4] - vddl[2] - t["vddl"]["width"]) < 1e-9 and vddl[1] == 0 and vddl[3] == cv.width


def test_vddl_track_exactly_where_vddl_is_drawn_from():
    """The VDDL met2 track (the CDL's VDDL port) in every VDDL cell (drawing from VDDL, or a transmission-gate
    cell of the VDDL logic) and in no other but the VDDL-row fillers and tap; no VDDH cell carries it."""
    track = {n for n in cells.names() if cells.get(n).vddl_track}
    for n in cells.names():
        assert cells.vddl_rule(cells.get(n)) is None, n
    drawn = {n for n in cells.names() if any("VDDL" in (d.d, d.s) for d in cells.get(n).netlist().devices)}
    assert drawn and drawn <= track
    # besides: the VDDL-row fillers and tap, and the transmission-gate cells of the VDDL logic and routing
    assert {cells.get(n).kind for n in track - drawn if cells.get(n).supply == "VDDH"} == {"fill", "tap"}
    assert {n for n in track - drawn if cells.get(n).supply == "VDDL"} == {"lsc_tgmux2l", "lsc_swpass", "lsc_cbmux4l"}
    for kind in ("inv", "buf", "nand2", "nor2", "tiehi", "tielo", "cfglatch"):
        assert not [n for n in track if cells.get(n).kind == kind and cells.get(n).supply == "VDDH"], kind


def test_vddl_rule_catches_a_wrong_port(tmp_path):
    """A logic cell with an unused VDDL port (it would block met2), and one whose devices draw from VDDL
    without the port, are both refused."""
    import shutil
    for cell, edit, why in (("lsc_inv_1", lambda s: s.replace(" VDDH VSS ", " VDDH VDDL VSS "), "no device draws"),
                            ("lsc_invl_1", lambda s: s.replace(" VDDH VDDL VSS ", " VDDH VSS "), "not a port")):
        src = cells.get(cell)
        folder = tmp_path / cell
        shutil.copytree(src.folder, folder)
        cdl = folder / f"{cell}.cdl"
        cdl.write_text(edit(cdl.read_text()))
        bad = cells.Cell(cell, folder, src.kind, src.supply, src.params)
        why_got = cells.vddl_rule(bad)
        assert why_got and why in why_got, why_got
        assert cells.vddl_rule(src) is None


def test_tap_pitch_meets_latchup_rule():
    t = template()
    pitch = t["tap"]["pitch_sites"] * t["row"]["site_width"]
    # a diffusion midway between two taps is at most half a pitch plus a tap width from a tap
    assert pitch <= t["tap"]["latchup_max_um"], pitch
