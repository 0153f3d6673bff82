"""The logic element macro (latchshift.le): LUT4 on VDDL, CPN level-converting flip-flop, output mux and
17 configuration latches.

- the committed configurations (tests/cases/le_configs.txt) are the ones `python -m latchshift.le cases`
  writes; the LE's Verilog model gives the LUT function in combinational mode and the registered value
  after each clock edge;
- the macro, placed and routed by OpenROAD, has no router violation, Magic DRC (full) and the kit's
  KLayout deck find no error, and netgen LVS matches it with the netlist composed from the cells' CDL;
- ngspice on the extracted macro at tt and ss: the 17 bits written through WL / BL / BLB, every input
  code in combinational mode (O within the VDDL swing) and in registered mode (a CLK edge per code, O
  within the VDDH swing), against the Verilog model on the same steps: every committed configuration
  (AND4, OR4, XOR4, majority, both constants, a mux and the pseudorandom words) at both corners;
- every gate of the LUT, LE, configuration array and tile sees the swing it is made for (regular NMOS
  under configuration latches, lvt under VDDL signals); an lvt entry or output mux is caught;
- a damaged copy (select order reversed: I0 <-> I3, I1 <-> I2) fails for configurations whose function
  the reversal changes and passes for a symmetric one.
"""
from pathlib import Path

import pytest

from latchshift import cells, cfgarray, le, lut, routability, tile
from latchshift.config import BUILD, template

OUT = BUILD / "test_le"
FIXED = ["and4", "or4", "xor4", "maj4", "const0", "const1", "mux_i3_i1_i0"]
JOBS = 4        # ngspice runs side by side in the reversed-select test


@pytest.fixture(scope="module")
def macro():
    return le.ensure_built(OUT)


def test_committed_cases_are_generated_ones(tmp_path):
    fresh = le.write_cases(tmp_path / "le_configs.txt")
    assert le.CASES.read_text() == fresh.read_text(), "run: python -m latchshift.le cases"
    names = [n for n, _ in le.read_cases()]
    for n in FIXED:
        assert n in names
    assert sum(n.startswith("rand") for n in names) >= 12


def test_model_is_lut_then_register(tmp_path):
    words = [w for _, w in le.read_cases()]
    table = le.model_table(words, tmp_path / "model")
    seq = lut.codes()
    for w, row in zip(words, table):
        _, smp = le.steps(w)
        got = dict(zip([n for _, n, _ in smp], row))
        for n, code in enumerate(seq):
            assert got[f"c{n}"] == w >> code & 1              # combinational: INIT[{I3, I2, I1, I0}]
            assert got[f"r{n}"] == w >> code & 1              # registered: after the clock edge
            if n:
                assert got[f"p{n}"] == w >> seq[n - 1] & 1    # before the edge: the previous code's value


@pytest.mark.parametrize("module", [lut, le, cfgarray, tile], ids=lambda m: m.__name__.split(".")[-1])
def test_gates_see_the_swing_they_are_made_for(module):
    """Every gate input driven only by VDDH outputs (configuration latches) is made for VDDH (regular
    NMOS), every one driven only by VDDL outputs is made for VDDL (lvt NMOS)."""
    assert cells.swing_violations(module.instances()) == []


def test_lvt_entry_under_a_latch_is_caught(monkeypatch):
    """The LUT's configuration entry drawn with lvt NMOS (lsc_invl_1) under the latches' VDDH Q, and the
    output mux as an lvt transmission-gate mux under latch 16, are both caught."""
    monkeypatch.setattr(lut, "ENTRY", "lsc_invl_1")
    bad = cells.swing_violations(le.instances())
    assert len(bad) == lut.NBITS and all("lsc_invl_1" in b and "VDDH levels only" in b for b in bad)
    monkeypatch.undo()
    tg = [x for x in le.instances() if x[2].get("B") != "O"]
    tg.append((lut.MUX, "uomux", {"D0": "y", "D1": "qb", "SEL": "rsel", "SELN": "rseln", "Z": "O"}))
    bad = cells.swing_violations(tg)
    assert sorted(b.split()[3].rstrip(":") for b in bad) == ["SEL", "SELN"]


def test_macro_is_drc_and_lvs_clean(macro):
    assert macro["router_violations"] == 0
    assert macro["drc_magic"]["count"] == 0, macro["drc_magic"]["rules"]
    assert macro["drc_klayout"]["count"] == 0, macro["drc_klayout"]["rules"]
    assert macro["lvs"]["match"], macro["lvs"]["verdict"]
    assert macro["tap_max_distance_um"] <= template()["tap"]["latchup_max_um"]
    # VDDL cells in the VDDL rows only; the build facts are the committed reports/routability.md's
    assert routability.check_block("le", macro, OUT / f"{le.TOP}.def") == []


@pytest.mark.parametrize("corner,name", [(c, n) for c in template()["corners"] for n, _ in le.read_cases()])
def test_extracted_le_follows_the_model(macro, corner, name):
    """Every committed configuration at every corner (one test each, so that they spread over the workers)."""
    [r] = le.check(corner, OUT, jobs=1, names=[name])
    assert r["ok"], f"{r['name']} {r['word']:04x}: {r['wrong'][:3]}"
    cn, ck = template()["corners"][corner], template()["checks"]
    for mode, rail, sw in (("c", cn["vddl"], ck["vddl_swing"]), ("r", cn["vddh"], ck["vddh_swing"])):
        if r[f"{mode}_high_min"] is not None:
            assert r[f"{mode}_high_min"] >= sw * rail
        if r[f"{mode}_low_max"] is not None:
            assert r[f"{mode}_low_max"] <= (1 - sw) * rail
    if r["r_high_min"] is not None:      # registered mode really reaches VDDH (above what VDDL could give)
        assert r["r_high_min"] > cn["vddl"]


@pytest.mark.parametrize("corner", list(template()["corners"]))
def test_table_step_moves_no_sample(macro, corner, tmp_path):
    """The truth-table runs' largest step (tstep_ps) against the reference step (tstep_ref_ps) on xor4 (every
    code flips O), written through the word and bit lines, both modes: the same verdicts, every sample within
    run_option_max_frac of its rail (VDDL in combinational mode, VDDH in registered mode)."""
    s, frac = template()["le"], template()["checks"]["run_option_max_frac"]
    assert s["tstep_ps"] > s["tstep_ref_ps"]
    w = dict(le.read_cases())["xor4"]
    netlist = Path(macro["pex_netlist"])
    [expected] = le.model_table([w], tmp_path / "model")
    got = le.truth_run("xor4", w, corner, netlist, tmp_path / "table", expected)
    ref = le.truth_run("xor4", w, corner, netlist, tmp_path / "ref", expected, step_ps=s["tstep_ref_ps"])
    assert got["ok"] and ref["ok"]
    cn = template()["corners"][corner]
    smp = le.steps(w)[1]
    assert len(got["samples"]) == len(ref["samples"]) == len(smp) > 32
    for _, key, mode in smp:
        rail = cn["vddl"] if mode == "c" else cn["vddh"]
        assert abs(got["samples"][key] - ref["samples"][key]) <= frac * rail, key


def test_reversed_select_order_is_caught(macro, tmp_path):
    cases = dict(le.read_cases())
    pick = ["xor4", "mux_i3_i1_i0", "rand0"]
    path = tmp_path / "cases.txt"
    path.write_text("".join(f"{n} {cases[n]:04x}\n" for n in pick))

    def reversed_word(w):
        return sum((w >> sum((k >> i & 1) << (3 - i) for i in range(4)) & 1) << k for k in range(16))
    results = {r["name"]: r for r in le.check("tt", OUT, reverse_selects=True, cases=path, jobs=JOBS)}
    for n in pick:
        changed = reversed_word(cases[n]) != cases[n]
        assert results[n]["ok"] != changed, (n, results[n]["wrong"][:3])
    assert not results["rand0"]["ok"] and results["xor4"]["ok"]
