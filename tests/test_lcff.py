"""Level-converting flip-flops (schematic level): device rules of the hand-written CDL, the Verilog models,
the ngspice functional check at every corner, and damaged copies that the checks must catch."""
import re

import pytest

from latchshift import cdl, lcff
from latchshift.config import template

CORNERS = list(template()["corners"])
INPUTS = {"lsc_pgen": ["CLK"], "lsc_lcff_cpn": ["D", "CKP"], "lsc_lcff_ppr": ["D", "CKP", "CKPB"],
          "lsc_lcff_dcvs": ["D", "CLK"]}
OURS = [k for k, d in lcff.DESIGNS.items() if not d.kit]


def sub_of(cell):
    return cdl.parse(lcff.cell_dir(cell) / f"{cell}.cdl")


@pytest.mark.parametrize("cell", sorted(INPUTS))
def test_device_rules(cell):
    sub = sub_of(cell)
    assert sub.ports[-5:] == ["VDDH", "VDDL", "VSS", "VPB", "VNB"], sub.ports
    assert lcff.device_rule_violations(sub, INPUTS[cell]) == []


def test_device_rules_catch_a_vddl_gate_on_a_vddh_pmos(tmp_path):
    # damaged: the D inverter of the CPN-LCFF powered from VDDH (its PMOS is gated by the VDDL input D)
    src = lcff.cell_dir("lsc_lcff_cpn") / "lsc_lcff_cpn.cdl"
    text = re.sub(r"^(XMP0 DB D) VDDL", r"\1 VDDH", src.read_text(), flags=re.M)
    assert text != src.read_text()
    bad = tmp_path / "lsc_lcff_cpn.cdl"
    bad.write_text(text)
    found = lcff.device_rule_violations(cdl.parse(bad), INPUTS["lsc_lcff_cpn"])
    assert any("XMP0: VDDH PMOS gated by the VDDL net D" in f for f in found), found


def test_counts():
    sub = sub_of("lsc_lcff_cpn")
    c = lcff.counts(lcff.DESIGNS["cpn"])
    assert c["transistors"] == len(sub.devices)
    # only the devices on CKP (N3, N4) are clocked; the pulse generator is counted apart
    assert c["clocked"] == sum(d.g == "CKP" for d in sub.devices) > 0
    assert lcff.counts(lcff.DESIGNS["dfxtp"])["transistors"] > 0


@pytest.mark.parametrize("key", OURS)
def test_verilog_model_follows_the_bench_sequence(key, tmp_path):
    assert lcff.verilog_check(lcff.DESIGNS[key], base=tmp_path) == []


def test_verilog_check_catches_an_inverting_model(tmp_path):
    d = lcff.DESIGNS["dcvs"]
    src = lcff.cell_dir(d.cell) / f"{d.cell}.v"
    bad = tmp_path / "bad.v"
    bad.write_text(src.read_text().replace("q <= D;", "q <= !D;"))
    assert bad.read_text() != src.read_text()
    assert lcff.verilog_check(d, base=tmp_path, model=bad)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("key", list(lcff.DESIGNS))
def test_q_swings_and_follows_d(key, corner, tmp_path):
    res = lcff.check(lcff.DESIGNS[key], corner, base=tmp_path)
    assert res.ok, f"{key} {corner}: {res.summary}: {res.failures[:4]}"
    if key == "cpn":   # conditional discharge: X quiet while D stays high
        assert res.measured["x_toggles_o"] == 0 and "0 dips" in res.summary


def damaged_cpn(tmp_path, damage):
    src = lcff.cell_dir("lsc_lcff_cpn") / "lsc_lcff_cpn.cdl"
    text = src.read_text()
    if damage == "qfdbk_cut":   # N5's gate taken off Q_fdbk and tied on: no conditional discharge
        text = re.sub(r"^(XMN5 S3) QFB ", r"\1 VDDH ", text, flags=re.M)
    else:                        # D and CKP swapped on every device
        swap = {"D": "CKP", "CKP": "D"}
        text = "\n".join(" ".join(swap.get(w, w) for w in l.split()) if l.startswith("X") else l
                         for l in text.splitlines()) + "\n"
    assert text != src.read_text()
    path = tmp_path / "lsc_lcff_cpn.cdl"
    path.write_text(text)
    return lcff.Design(**{**lcff.DESIGNS["cpn"].__dict__, "netlist": path})


def test_qfdbk_cut_makes_x_toggle(tmp_path):
    res = lcff.check(damaged_cpn(tmp_path, "qfdbk_cut"), "tt", base=tmp_path)
    assert not res.ok
    assert any(f.startswith("X toggles with D held high") for f in res.failures), res.failures
    assert res.measured["x_toggles_o"] > 0


def test_d_and_ckp_swapped_fails(tmp_path):
    res = lcff.check(damaged_cpn(tmp_path, "swap"), "tt", base=tmp_path)
    assert not res.ok
    assert any(f.startswith("Q ") for f in res.failures), res.failures


def test_cut_met2_links_fail_lvs(tmp_path):
    """Damaged layout: the via1 cuts of the CPN-LCFF's DB and CKP met2 lines removed (VDDL's kept)."""
    import gdstk
    from latchshift import cells, layout, verify
    cv = layout.canvas(cells.get("lsc_lcff_cpn"))
    y = template()["vddl"]["y"]
    before = len(cv.shapes)
    cv.shapes[:] = [s for s in cv.shapes if not (s[0] == "via" and abs((s[2] + s[4]) / 2 - y) > 1e-6)]
    assert len(cv.shapes) < before
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(cv.to_gds())
    gds = tmp_path / "cpn.gds"
    lib.write_gds(str(gds))
    lvs_net, _ = verify.extract(gds, "lsc_lcff_cpn", tmp_path, "damaged")
    ok, verdict = verify.netgen(lvs_net, lcff.cell_dir("lsc_lcff_cpn") / "lsc_lcff_cpn.cdl", "lsc_lcff_cpn",
                                tmp_path, "damaged")
    assert not ok, verdict


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("key", list(lcff.DESIGNS))
def test_extracted_design_passes_bench_check(key, corner, tmp_path):
    """Every design from its extracted layout (the pulsed ones with the extracted pulse generator; the kit's
    dfxtp_1 from the kit's GDS): Q follows the pseudorandom D within the margin of both rails, and the
    CPN-LCFF's X stays quiet while D is held high."""
    res = lcff.check(lcff.extracted_design(key, base=tmp_path), corner, base=tmp_path)
    assert res.ok, f"{key} {corner}: {res.summary}: {res.failures[:4]}"
    if key == "cpn":
        assert res.measured["x_toggles_o"] == 0
