"""Magic extraction: the LVS netlist is extracted without capacitance (the costly part on a macro), and is the
same netlist, line for line, as one extracted with capacitance and coupling on (Magic's default)."""
from latchshift import verify
from latchshift.config import pdk_root
from latchshift.tools import magic

SCRIPT = """gds read {gds}
load {top}
select top cell
extract path {ext}
extract do capacitance
extract do coupling
extract all
ext2spice lvs
ext2spice -p {ext} -o {out}
quit -noprompt
"""


def netlist_lines(path):
    return [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("*")]


def test_lvs_netlist_is_the_one_with_capacitance_on(tmp_path):
    for cell in ("lsc_lcff_dcvs", "lsc_cbmux4l"):
        d = tmp_path / cell
        d.mkdir()
        gds = verify.cell_gds(cell, d)
        lvs_net, pex_net = verify.extract(gds, cell, d, f"{cell}: extraction", pex=False)
        assert pex_net is None
        ext = d / "ext_cap"
        ext.mkdir()
        out = d / "with_cap.spice"
        script = d / "with_cap.tcl"
        script.write_text(SCRIPT.format(gds=gds, top=cell, ext=ext, out=out))
        magic(script, d, f"{cell}: extraction with capacitance")
        assert pdk_root().is_dir()
        got, want = netlist_lines(lvs_net), netlist_lines(out)
        assert any(line.startswith("X") for line in want)
        assert got == want
