"""The 4-input LUT macro on VDDL (latchshift.lut):

- the committed configurations (tests/cases/lut_configs.txt) are the ones `python -m latchshift.lut cases`
  writes; the LUT's behavioural Verilog model and its structural netlist (with the cells' Verilog models)
  agree on every configuration and input code in Icarus Verilog;
- the macro, placed and routed by OpenROAD, has no router violation, Magic DRC (full) and the kit's
  KLayout deck find no error, and netgen LVS matches it with the netlist composed from the cells' CDL;
- ngspice on the extracted macro (parasitic capacitance) at tt and ss: for every configuration all 16
  input codes, Y against the Verilog model within the template's VDDL swing;
- a damaged copy (the extracted macro with its select order reversed: I0 <-> I3, I1 <-> I2) fails for
  configurations whose function the reversal changes, and passes for a symmetric one;
- a malformed configuration file is refused with one line naming it.
"""
from pathlib import Path

import pytest

from latchshift import lut, routability
from latchshift.config import BUILD, LatchshiftError, template

OUT = BUILD / "test_lut"
JOBS = 4        # ngspice runs side by side per corner (two corners may run at once under xdist)


@pytest.fixture(scope="module")
def macro():
    return lut.ensure_built(OUT)


def test_committed_cases_are_generated_ones(tmp_path):
    fresh = lut.write_cases(tmp_path / "lut_configs.txt")
    assert lut.CASES.read_text() == fresh.read_text(), "run: python -m latchshift.lut cases"
    names = [n for n, _ in lut.read_cases()]
    for n in ("and4", "or4", "xor4", "maj4", "const0", "const1"):
        assert n in names
    assert sum(n.startswith("rand") for n in names) == template()["lut"]["random_configs"] >= 12


def test_model_and_structural_netlist_agree(tmp_path):
    words = [w for _, w in lut.read_cases()]
    model = lut.model_table(words, tmp_path / "model")
    assert model == lut.model_table(words, tmp_path / "netlist", structural=True)
    for w, row in zip(words, model):   # the model is lut_init[{I3, I2, I1, I0}]
        assert row == [w >> c & 1 for c in lut.codes()]


def test_macro_is_drc_and_lvs_clean(macro):
    assert macro["router_violations"] == 0
    assert macro["drc_magic"]["count"] == 0, macro["drc_magic"]["rules"]
    assert macro["drc_klayout"]["count"] == 0, macro["drc_klayout"]["rules"]
    assert macro["lvs"]["match"], macro["lvs"]["verdict"]
    assert macro["tap_max_distance_um"] <= template()["tap"]["latchup_max_um"]
    # VDDL cells in the VDDL rows only; the build facts are the committed reports/routability.md's
    assert routability.check_block("lut", macro, OUT / f"{lut.TOP}.def") == []


@pytest.mark.parametrize("corner", list(template()["corners"]))
def test_extracted_lut_follows_the_model(macro, corner):
    results = lut.check(corner, OUT, jobs=JOBS)
    assert len(results) == len(lut.read_cases())
    bad = [f"{r['name']} {r['word']:04x}: {r['wrong'][:3]}" for r in results if not r["ok"]]
    assert not bad, bad
    vddl = template()["corners"][corner]["vddl"]
    swing = template()["checks"]["vddl_swing"]
    assert min(r["high_min"] for r in results if r["high_min"] is not None) >= swing * vddl
    assert max(r["low_max"] for r in results if r["low_max"] is not None) <= (1 - swing) * vddl


@pytest.mark.parametrize("corner", list(template()["corners"]))
def test_table_step_moves_no_sample(macro, corner, tmp_path):
    """The truth-table runs' largest step (tstep_ps) against the reference step (tstep_ref_ps) on xor4 (every
    code flips Y): the same verdicts, every sample within run_option_max_frac of VDDL."""
    s, frac = template()["lut"], template()["checks"]["run_option_max_frac"]
    assert s["tstep_ps"] > s["tstep_ref_ps"]
    w = dict(lut.read_cases())["xor4"]
    netlist = Path(macro["pex_netlist"])
    [expected] = lut.model_table([w], tmp_path / "model")
    got = lut.truth_run("xor4", w, corner, netlist, tmp_path / "table", expected)
    ref = lut.truth_run("xor4", w, corner, netlist, tmp_path / "ref", expected, step_ps=s["tstep_ref_ps"])
    assert got["ok"] and ref["ok"] and len(got["samples"]) == len(ref["samples"]) == len(lut.codes())
    vddl = template()["corners"][corner]["vddl"]
    assert max(abs(a - b) for a, b in zip(got["samples"], ref["samples"])) <= frac * vddl


def test_reversed_select_order_is_caught(macro, tmp_path):
    cases = dict(lut.read_cases())
    pick = ["xor4", "mux_i3_i1_i0", "rand0"]
    path = tmp_path / "cases.txt"
    path.write_text("".join(f"{n} {cases[n]:04x}\n" for n in pick))

    def reversed_word(w):
        return sum((w >> sum((k >> i & 1) << (3 - i) for i in range(4)) & 1) << k for k in range(16))
    results = {r["name"]: r for r in lut.check("tt", OUT, reverse_selects=True, cases=path, jobs=JOBS)}
    for n in pick:
        changed = reversed_word(cases[n]) != cases[n]
        assert results[n]["ok"] != changed, (n, results[n]["wrong"][:3])
    assert not results["rand0"]["ok"] and results["xor4"]["ok"]


def test_malformed_cases_are_refused(tmp_path):
    bad = tmp_path / "bad.txt"
    bad.write_text("and4 8000\nxor4 69g6\n")
    with pytest.raises(LatchshiftError, match="bad.txt:2"):
        lut.read_cases(bad)
    with pytest.raises(LatchshiftError, match="no LUT configurations"):
        lut.read_cases(tmp_path / "missing.txt")
