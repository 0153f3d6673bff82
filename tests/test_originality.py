"""No cell equals a kit cell (XOR of diff, poly, li1, met1 at the abutting alignments)."""
import pytest

from latchshift import cells, originality


@pytest.fixture(scope="module")
def kit():
    libs = {k: v for k, v in originality.kit_libraries().items() if v is not None}
    assert "sky130_fd_sc_hd" in libs, "the kit's sky130_fd_sc_hd GDS is needed for this check"
    return {lib: originality.load_kit(p) for lib, p in libs.items()}


def test_no_cell_equals_a_kit_cell(kit):
    ours = [(n, *originality.ours_regions(n)) for n in cells.names()]
    for lib, kit_cells in kit.items():
        for n, (d, k) in originality.compare(ours, kit_cells).items():
            assert d > 0, f"{n} equals {lib} {k}"


def test_a_copied_kit_cell_is_caught(kit):
    kit_cells = kit["sky130_fd_sc_hd"]
    name, regs, w = next(c for c in kit_cells if c[0] == "sky130_fd_sc_hd__inv_1")
    # the kit cell posing as ours, then a copy moved right by one site in a cell one site wider
    res = originality.compare([("copy", regs, w)], kit_cells)
    assert res["copy"] == (0.0, name)
    shifted = {k: r.moved(460, 0) for k, r in regs.items()}
    res = originality.compare([("shifted", shifted, w + 0.46)], kit_cells)
    assert res["shifted"][0] == 0.0
