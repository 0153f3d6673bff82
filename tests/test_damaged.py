"""Damaged copies, each made here in a temporary folder, must be caught by the check they target."""
import gdstk
import pytest

from latchshift import cells, layout, simulate, verify
from latchshift.config import template

R = template()["rules"]


def damaged_gds(cell, tmp_path, edit, top_context=None):
    """Write the cell's layout with edit(canvas) applied, optionally placed between taps."""
    cv = layout.canvas(cells.get(cell))
    edit(cv)
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(cv.to_gds())
    if top_context:
        tap = layout.canvas(cells.get("lsc_tap"))
        lib.add(tap.to_gds())
        top = gdstk.Cell(f"{cell}__dmg")
        top.add(gdstk.Reference(tap.name, (0, 0)), gdstk.Reference(cell, (tap.width, 0)),
                gdstk.Reference(tap.name, (tap.width + cv.width, 0)))
        lib.add(top)
    gds = tmp_path / f"{cell}.gds"
    lib.write_gds(str(gds))
    return gds, cv


def squeeze(cv):
    # a li1 finger placed 0.10 um (< li.3 0.17 um) right of the output strap
    y = cv.pins["Y"][0]
    x = y[3] + 0.10
    cv.rect("li1", x, y[2], x + R["li_width"], y[2] + 0.4)


def test_spacing_cut_caught_by_both_decks(tmp_path):
    gds, _ = damaged_gds("lsc_inv_1", tmp_path, squeeze, top_context=True)
    n_magic, rules_magic = verify.drc_magic_file(gds, "lsc_inv_1__dmg", tmp_path, "damaged")
    n_kl, rules_kl = verify.drc_klayout_file(gds, "lsc_inv_1__dmg", tmp_path, "damaged")
    assert n_magic > 0 and any("li.3" in r for r, _ in rules_magic), rules_magic
    assert n_kl > 0 and any("li.3" in r for r, _ in rules_kl), rules_kl


def test_spacing_cut_caught_in_a_klayout_batch_and_given_to_its_layout(tmp_path):
    """The damaged copy between two good layouts (its own cell names shared with them) in one KLayout run:
    its errors are the ones its own run finds, the good layouts get none."""
    gds, _ = damaged_gds("lsc_inv_1", tmp_path, squeeze, top_context=True)
    taps, taps_top = verify.context_gds("lsc_inv_1", "taps", tmp_path)
    arr, arr_top = verify.context_gds("lsc_nand2_1", "array", tmp_path)
    found = verify.drc_klayout_batch([("good_taps", taps, taps_top), ("damaged", gds, "lsc_inv_1__dmg"),
                                      ("good_array", arr, arr_top)], tmp_path, "batch")
    (tmp_path / "single").mkdir()
    single = verify.drc_klayout_file(gds, "lsc_inv_1__dmg", tmp_path / "single", "damaged")
    assert single[0] > 0 and found["damaged"] == single
    assert found["good_taps"] == found["good_array"] == (0, [])


def lvs_of(cell, gds, tmp_path, ref=None):
    c = cells.get(cell)
    ref = ref or c.cdl_path
    from latchshift import cdl
    lvs_net, _ = verify.extract(gds, cell, tmp_path, "damaged")
    ok, verdict = verify.lvs_against(lvs_net, ref, cell, tmp_path, "damaged", cdl.parse(ref))
    return ok, verdict


def test_undamaged_copy_passes(tmp_path):
    gds, _ = damaged_gds("lsc_buf_1", tmp_path, lambda cv: None)
    assert lvs_of("lsc_buf_1", gds, tmp_path)[0]


def test_only_contact_of_input_removed_fails_lvs(tmp_path):
    def drop(cv):
        a = cv.pins["A"][0]
        cv.shapes[:] = [s for s in cv.shapes if not (s[0] == "licon1" and a[1] <= s[1] and s[3] <= a[3]
                                                      and a[2] <= s[2] and s[4] <= a[4])]
    gds, _ = damaged_gds("lsc_buf_1", tmp_path, drop)
    ok, verdict = lvs_of("lsc_buf_1", gds, tmp_path)
    assert not ok, verdict


def test_inner_node_cut_fails_lvs(tmp_path):
    def cut(cv):
        # remove the li1 bar that carries the internal node X to the stage-2 poly contact
        pc = template()["devices"]["pc_low"]
        cv.shapes[:] = [s for s in cv.shapes if not (s[0] == "li1" and s[2] < pc < s[4] and s[3] - s[1] > 0.5)]
    gds, _ = damaged_gds("lsc_buf_1", tmp_path, cut)
    ok, verdict = lvs_of("lsc_buf_1", gds, tmp_path)
    assert not ok, verdict


@pytest.mark.parametrize("damage", ["swap", "missing", "width"])
def test_damaged_schematic_fails_lvs(tmp_path, damage):
    c = cells.get("lsc_buf_1")
    text = c.cdl_path.read_text()
    if damage == "swap":      # input and output of the (asymmetric) buffer swapped on every device
        swap = {"A": "Y", "Y": "A"}
        text = "\n".join(" ".join(swap.get(w, w) for w in l.split()) if l.startswith("X") else l
                         for l in text.splitlines()) + "\n"
    elif damage == "missing":  # one output-stage device missing
        text = "\n".join(l for l in text.splitlines() if not l.startswith("XMP1")) + "\n"
    else:                     # right topology, one device 20 % wider than drawn
        w = cells.get("lsc_buf_1").netlist().devices[-1].w
        line = [l for l in text.splitlines() if l.startswith("XMP1")][0]
        text = text.replace(line, line.replace(f"W={w}", f"W={round(w * 1.2, 3)}"))
    ref = tmp_path / "lsc_buf_1.cdl"
    ref.write_text(text)
    assert ref.read_text() != c.cdl_path.read_text()
    gds, _ = damaged_gds("lsc_buf_1", tmp_path, lambda cv: None)
    ok, verdict = lvs_of("lsc_buf_1", gds, tmp_path, ref=ref)
    assert not ok, verdict


def test_cut_pull_up_fails_simulation(tmp_path):
    gds, _ = damaged_gds("lsc_inv_1", tmp_path, lambda cv: None)
    _, pex = verify.extract(gds, "lsc_inv_1", tmp_path, "damaged")
    lines = pex.read_text().splitlines()
    hit = [i for i, l in enumerate(lines) if "pfet_01v8" in l]
    assert len(hit) == 1
    t = lines[hit[0]].split()
    t[1:4] = [("Ycut" if n == "Y" else n) for n in t[1:4]]   # PMOS drain no longer on Y
    lines[hit[0]] = " ".join(t)
    bad = tmp_path / "cut.spice"
    bad.write_text("\n".join(lines) + "\n")
    res = simulate.simulate("lsc_inv_1", "tt", netlist=bad, step="sim_tt_damaged")
    assert not res.ok, res.line()


def test_two_inputs_of_nand2_swapped_fail_lvs(tmp_path):
    """The NAND2's series stack is asymmetric (A next to VSS): A and B swapped in the CDL must fail."""
    c = cells.get("lsc_nand2_1")
    swap = {"A": "B", "B": "A"}
    text = "\n".join(" ".join(swap.get(w, w) for w in l.split()) if l.startswith("X") else l
                     for l in c.cdl_path.read_text().splitlines()) + "\n"
    ref = tmp_path / "lsc_nand2_1.cdl"
    ref.write_text(text)
    gds, _ = damaged_gds("lsc_nand2_1", tmp_path, lambda cv: None)
    ok, verdict = lvs_of("lsc_nand2_1", gds, tmp_path, ref=ref)
    assert not ok, verdict
