"""The configuration array: its netlist from the geometry, placed and routed by OpenROAD, DRC and LVS
clean, and on its Magic-extracted netlist (with parasitic capacitance) a pseudorandom write of every
address read back after a hold with no write enable, at tt and ss, agreeing with the Python model on
every bit and every address after every write (no disturb). A copy with one word line tied to its
neighbour must fail."""
import pytest

from latchshift import cfgarray, routability
from latchshift.config import BUILD

pytestmark = pytest.mark.xdist_group("cfgarray")


@pytest.fixture(scope="module")
def routed():
    res = cfgarray.flow(BUILD / "cfgarray")
    return res


def test_netlist_is_generated_one():
    assert cfgarray.VERILOG.read_text() == cfgarray.verilog()


def test_array_drc_lvs(routed):
    assert routed["drc_magic"]["count"] == 0, routed["drc_magic"]
    assert routed["drc_klayout"]["count"] == 0, routed["drc_klayout"]
    assert routed["lvs"]["match"], routed["lvs"]["verdict"]
    assert routed["router_violations"] == 0
    # VDDL cells in the VDDL rows only; the build facts are the committed reports/routability.md's
    assert routability.check_block("cfgarray", routed, BUILD / "cfgarray" / "cfgarray.def") == []


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_write_hold_read(routed, corner, tmp_path):
    res = cfgarray.simulate(corner, routed["pex_netlist"], tmp_path)
    assert res["ok"], res
    assert res["writes"] == 16 and res["bits"] == 64


def test_word_line_tied_to_neighbour_fails(routed, tmp_path):
    bad = cfgarray.damaged_netlist(routed["pex_netlist"], tmp_path / "tied.spice", row=3)
    res = cfgarray.simulate("tt", bad, tmp_path)
    assert not res["ok"] and (res["disturbed"] or res["wrong"]), res
