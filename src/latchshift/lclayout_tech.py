"""The lclayout 0.0.18 technology file, generated from tech/template.toml.

`python -m latchshift.lclayout_tech [OUT]` writes it (default build/lclayout/tech.py); nothing in it is
typed by hand: every length comes from the template (or from RULES_NOT_IN_TEMPLATE below, which lists
the few kit rules lclayout needs that the template does not hold yet, each used only if the template
lacks the key).

lclayout's layer model and how it lands on SKY130:
  ndiffusion, pdiffusion -> diff      poly -> poly       {n,p}diff_contact, poly_contact -> licon1
  metal1 -> li1 (the routing and pin layer)               via1 -> mcon       metal2 -> met1
  metal1_label / metal1_pin -> li1 label / pin purposes.
lclayout's nwell, pwell, nplus, pplus and abutment box are not written: the post-processing step
(latchshift.lclayout_route) draws the frame (wells, implants, npc, rails, VDDL track, boundary) with
the same template code the gdstk route uses.
"""
from __future__ import annotations

import math
import sys
from pathlib import Path

from .config import BUILD, template

DBU_M = 1e-9           # lclayout works in integer database units; ours: 1 nm
NM_PER_UM = 1000
GRID = 0.005           # manufacturing grid

# kit rules lclayout needs that tech/template.toml does not hold (yet); template keys win if present
RULES_NOT_IN_TEMPLATE = {
    "licon_gate_space": 0.055,   # licon.11: licon on diff to gate
    "m1_width": 0.14,            # m1.1
    "m1_space": 0.14,            # m1.2
    "mcon_space": 0.19,          # ct.2
}

# GDS (layer, datatype) of the SKY130 layers lclayout's layers land on
OUT_LAYERS = {
    "diff": (65, 20), "poly": (66, 20), "licon1": (66, 44), "li1": (67, 20), "li1.label": (67, 5),
    "li1.pin": (67, 16), "mcon": (67, 44), "met1": (68, 20), "met1.label": (68, 5), "met1.pin": (68, 16),
}
OUTPUT_MAP = {
    "ndiffusion": "diff", "pdiffusion": "diff", "poly": "poly",
    "ndiff_contact": "licon1", "pdiff_contact": "licon1", "poly_contact": "licon1",
    "metal1": "li1", "metal1_label": "li1.label", "metal1_pin": "li1.pin",
    "via1": "mcon", "metal2": "met1", "metal2_label": "met1.label", "metal2_pin": "met1.pin",
}
# lclayout's fixed supply / ground name sets: our nets go in under these names and come back after
SUPPLY_IN, GROUND_IN = "VDD", "VSS"


def rules() -> dict:
    return {**RULES_NOT_IN_TEMPLATE, **template()["rules"]}


def nm(um: float) -> int:
    return int(round(um * NM_PER_UM))


def unit_cell_width() -> float:
    """lclayout's gate pitch, the smallest one whose diffusion breaks keep diff_space.

    lclayout draws each transistor's diffusion w = pitch + licon + 2 licon_diff_enc wide and leaves
    one empty pitch at a break, so two islands are 2 pitch - w apart: pitch >= licon + 2 enc + space.
    Rounded up so that half of it (the contact columns' grid) is on the manufacturing grid.
    """
    r = rules()
    need = r["licon"] + 2 * r["licon_diff_enc"] + r["diff_space"]
    step = 0.01
    return round(math.ceil(round(need / step, 6)) * step, 4)


def gate_extension() -> float:
    """Poly end cap beyond the diffusion as lclayout draws it.

    lclayout's router puts a gate's routing terminal at the end of its cap and counts a diffusion
    contact as a poly obstacle grown by its diffusion enclosure (poly_diff_space + licon / 2 +
    licon_diff_enc from the contact centre); it records that conflict for the contact only, so a
    terminal within it can never be freed and routing fails. The cap is made long enough that the
    terminal clears the nearest contact row (licon / 2 + licon_diff_enc inside the diffusion edge):
    gate_ext > min_l / 2 + poly_diff_space (lclayout counts a touching margin as a conflict, so one
    manufacturing-grid step more), and never less than the template's gate_ext.
    """
    r = rules()
    return round(max(r["gate_ext"], r["min_l"] / 2 + r["poly_diff_space"] + GRID), 4)


def grid_rows() -> list[float]:
    """Routing rows (um) besides the contact rows lclayout adds itself: the rails and the poly-contact
    rows of the template (inside its npc band), with one row midway between them."""
    t = template()
    dv, H = t["devices"], t["row"]["height"]
    mid = round((dv["pc_low"] + dv["pc_high"]) / 2 / 0.005) * 0.005
    return [0.0, dv["pc_low"], round(mid, 4), dv["pc_high"], H]


def check_template():
    """The template must be one lclayout can draw: both diffusion rows at the same distance from
    their rail (lclayout places them symmetrically)."""
    t = template()
    dv, H = t["devices"], t["row"]["height"]
    if abs((H - dv["p_top"]) - dv["n_bot"]) > 1e-9:
        raise ValueError("template: lclayout needs n_bot == height - p_top")


def tech_text() -> str:
    check_template()
    t, r = template(), rules()
    H = t["row"]["height"]
    uw = unit_cell_width()
    big = nm(H)   # a well enclosure of a tap larger than the row: lclayout places no well taps
    # (our rows get their taps from the lsc_tap cell)
    lines = [
        '"""lclayout tech file GENERATED by latchshift.lclayout_tech from tech/template.toml: do not edit."""',
        "from lclayout.layout.layers import *",
        "from lclayout.writer.gds_writer import GdsWriter",
        "",
        f"db_unit = {DBU_M!r}",
        f"unit_cell_width = {nm(uw)}",
        f"unit_cell_height = {nm(H)}",
        f"routing_grid_pitch_x = {nm(uw) // 2}",
        f"routing_grid_pitch_y = {nm(t['tracks']['li1']['y_pitch'])}",
        "grid_offset_x = 0",
        "grid_offset_y = 0",
        f"grid_ys = {[nm(y) for y in grid_rows()]!r}",
        f"transistor_offset_y = {nm(t['devices']['n_bot'])}",
        f"gate_length = {nm(t['devices']['gate_length'])}",
        f"gate_extension = {nm(gate_extension())}",
        "transistor_channel_width_sizing = 1",
        f"minimum_gate_width_nfet = {nm(r['min_nfet_w_stdcell'])}",
        f"minimum_gate_width_pfet = {nm(r['min_nfet_w_stdcell'])}",
        f"power_rail_width = {nm(t['rails']['li1_width'])}",
        "power_layer = [l_metal1]",
        "pin_layer = l_metal1",
        f"minimum_pin_width = {nm(r['li_width'])}",
        "routing_layers = {l_ndiffusion: '', l_pdiffusion: '', l_poly: 'hv', l_metal1: 'hv'}",
        "weights_horizontal = {l_poly: 2, l_metal1: 1, l_metal2: 1}",
        "weights_vertical = {l_poly: 2, l_metal1: 1, l_metal2: 1}",
        "via_weights = {(l_metal1, l_ndiffusion): 50, (l_metal1, l_pdiffusion): 50, (l_metal1, l_poly): 50,",
        "               (l_metal1, l_metal2): 400, (l_metal1, l_nplus): 50, (l_metal1, l_pplus): 50}",
        "multi_via = {}",
        "orientation_change_penalty = 10",
        f"wire_width = {{l_poly: {nm(r['min_l'])}, l_metal1: {nm(r['li_width'])}, l_metal2: {nm(r['m1_width'])}}}",
        f"wire_width_horizontal = {{l_poly: {nm(r['min_l'])}, l_metal1: {nm(r['li_width'])}, "
        f"l_metal2: {nm(r['m1_width'])}}}",
        f"via_size = {{l_ndiff_contact: {nm(r['licon'])}, l_pdiff_contact: {nm(r['licon'])}, "
        f"l_poly_contact: {nm(r['licon'])}, l_via1: {nm(r['mcon'])}}}",
        "minimum_enclosure = {",
        f"    (l_ndiffusion, l_ndiff_contact): {nm(r['licon_diff_enc'])},",
        f"    (l_pdiffusion, l_pdiff_contact): {nm(r['licon_diff_enc'])},",
        f"    (l_poly, l_poly_contact): {nm(r['licon_poly_enc_1dir'])},",
        f"    (l_metal1, l_ndiff_contact): {nm(r['li_licon_enc_1dir'])},",
        f"    (l_metal1, l_pdiff_contact): {nm(r['li_licon_enc_1dir'])},",
        f"    (l_metal1, l_poly_contact): {nm(r['li_licon_enc_1dir'])},",
        "    (l_metal1, l_via1): 0,",
        f"    (l_metal2, l_via1): {nm(r['m1_mcon_enc_1dir'])},",
        f"    (l_nplus, l_ndiff_contact): {nm(r['implant_diff_enc'])},",
        f"    (l_pplus, l_pdiff_contact): {nm(r['implant_diff_enc'])},",
        f"    (l_nwell, l_pdiffusion): {nm(r['nwell_pdiff_enc'])},",
        f"    (l_nwell, l_nplus): {big},",
        f"    (l_pwell, l_pplus): {big},",
        "}",
        "min_spacing = {",
        f"    (l_ndiffusion, l_ndiffusion): {nm(r['diff_space'])},",
        f"    (l_pdiffusion, l_pdiffusion): {nm(r['diff_space'])},",
        f"    (l_ndiffusion, l_pdiffusion): {nm(r['diff_space'])},",
        "    (l_nwell, l_pwell): 0,",
        f"    (l_poly, l_poly): {nm(r['poly_space'])},",
        f"    (l_poly, l_ndiffusion): {nm(r['poly_diff_space'])},",
        f"    (l_poly, l_pdiffusion): {nm(r['poly_diff_space'])},",
        f"    (l_poly, l_ndiff_contact): {nm(r['licon_gate_space'])},",
        f"    (l_poly, l_pdiff_contact): {nm(r['licon_gate_space'])},",
        f"    (l_poly_contact, l_ndiffusion): {nm(r['polycon_diff_space'])},",
        f"    (l_poly_contact, l_pdiffusion): {nm(r['polycon_diff_space'])},",
        f"    (l_ndiff_contact, l_ndiff_contact): {nm(r['licon_space'])},",
        f"    (l_pdiff_contact, l_pdiff_contact): {nm(r['licon_space'])},",
        f"    (l_poly_contact, l_poly_contact): {nm(r['licon_space'])},",
        f"    (l_ndiff_contact, l_poly_contact): {nm(r['licon_space'])},",
        f"    (l_pdiff_contact, l_poly_contact): {nm(r['licon_space'])},",
        f"    (l_ndiff_contact, l_pdiff_contact): {nm(r['licon_space'])},",
        f"    (l_metal1, l_metal1): {nm(r['li_space'])},",
        # keep routing half a spacing inside the cell's left / right edges (abutment); not the top
        # and bottom ones, where the rails are
        f"    (l_metal1, l_border_horizontal): {nm(r['li_space']) // 2},",
        f"    (l_poly, l_border_horizontal): {nm(r['poly_space']) // 2},",
        # lclayout also rings every layer that has a spacing rule with a keep-out band half that
        # layer's largest spacing outside the cell; for the border layer that band would sit 42 nm
        # below the VSS rail and kill every rail node. A (meaningless) border-to-pwell spacing of a
        # row height moves the band out of reach; pwell is no routing layer, so nothing else changes.
        f"    (l_border_horizontal, l_pwell): {big},",
        f"    (l_via1, l_via1): {nm(r['mcon_space'])},",
        f"    (l_metal2, l_metal2): {nm(r['m1_space'])},",
        "}",
        "minimum_width = {",
        f"    l_poly: {nm(r['min_l'])}, l_metal1: {nm(r['li_width'])}, l_metal2: {nm(r['m1_width'])},",
        "}",
        "minimum_notch = {}   # lclayout's notch filler is not used",
        "connectable_layers = {l_nwell, l_pwell}",
        f"min_area = {{l_metal1: {nm(r['li_area'] * NM_PER_UM)}, l_metal2: {nm(r['m1_area'] * NM_PER_UM)}}}",
        "output_map = {",
    ]
    for src, dst in OUTPUT_MAP.items():
        lines.append(f"    l_{src}: {OUT_LAYERS[dst]!r},")
    lines += [
        "}",
        "output_writers = [GdsWriter(db_unit=db_unit, output_map=output_map)]",
        "",
    ]
    return "\n".join(lines)


def write(path: Path | None = None) -> Path:
    path = Path(path) if path else BUILD / "lclayout" / "tech.py"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(tech_text())
    return path


if __name__ == "__main__":
    print(write(sys.argv[1] if len(sys.argv) > 1 else None))
