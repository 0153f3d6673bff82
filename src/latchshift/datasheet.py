"""Datasheets: cells/<cell>/<cell>_datasheet.md, generated from the cell's files, its layout and our
Liberty files (lib/); a layout picture (gdstk SVG) is rendered into build/datasheets/ and linked by a
relative path (not committed). Inverters and buffers get a comparison line against the kit's
sky130_fd_sc_hd__inv_1 / buf_1, whose values are read (never copied as cells) from the kit's tt Liberty.
"""
from __future__ import annotations

import os
import re
from pathlib import Path

from . import cells, layout, liberty
from .characterise import _latch_pins, method
from .config import BUILD, ROOT, LatchshiftError, pdk_root, template

PICTURES = BUILD / "datasheets"
KIT_LIB = Path("libs.ref") / "sky130_fd_sc_hd" / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
KIT_CELL = {"inv": ("sky130_fd_sc_hd__inv_1", "Y"), "buf": ("sky130_fd_sc_hd__buf_1", "X")}   # cell, output pin
ROLE = {"VDDH": "power rail (met1, top)", "VDDL": "power track (met2, y = {y} um)", "VSS": "ground rail (met1)",
        "VPB": "nwell, biased at VDDH through lsc_tap", "VNB": "substrate, tied to VSS through lsc_tap"}


def _g(v: float, digits: int = 3) -> str:
    return f"{v:.{digits}g}"


def kit_cell_text(name: str) -> tuple[str, str]:
    """The kit Liberty's group of one cell, wrapped as a one-cell library for the parser."""
    path = pdk_root() / KIT_LIB
    if not path.is_file():
        raise LatchshiftError(f"{path}: kit Liberty not found")
    text = path.read_text()
    m = re.search(rf'\n\s*cell\s*\(\s*"{re.escape(name)}"\s*\)\s*{{', text)
    if not m:
        raise LatchshiftError(f"{path}: no cell {name}")
    depth, i = 0, m.end() - 1
    for j in range(i, len(text)):
        if text[j] == "{":
            depth += 1
        elif text[j] == "}":
            depth -= 1
            if depth == 0:
                return f'library ("kit_extract") {{\n{text[m.start():j + 1]}\n}}\n', str(path)
    raise LatchshiftError(f"{path}: cell {name} is not closed")


def kit_values(kind: str, slew: float, load: float) -> dict:
    from liberty.parser import parse_liberty
    name, out_pin = KIT_CELL[kind]
    text, _ = kit_cell_text(name)
    lib = parse_liberty(text)
    cell = liberty.cell_group(lib, name)
    y = liberty.pin_group(cell, out_pin)
    timing = y.get_group("timing")
    out = {k: liberty.bilinear(*liberty.table(timing, k), slew, load) for k in liberty.DELAYS}
    a = liberty.pin_group(cell, "A")
    out.update(name=name, area=float(cell["area"]), cap=float(a["capacitance"]),
               leak=float(cell["cell_leakage_power"]))
    return out


def _our(lib, cell: cells.Cell, slew: float, load: float) -> dict:
    g = liberty.cell_group(lib, cell.name)
    out = {"area": float(g["area"]), "leak": float(g["cell_leakage_power"]), "states": []}
    for lp in g.get_groups("leakage_power"):
        out["states"].append((str(lp["when"]).strip('"'), float(lp["value"])))
    pins = {}
    for p in g.get_groups("pin"):
        name = str(p.args[0]).strip('"')
        pins[name] = {k: str(p[k]).strip('"') for k in ("direction", "related_power_pin", "related_ground_pin")
                      if p.get(k) is not None}
        if p.get("capacitance") is not None:
            pins[name]["cap"] = float(p["capacitance"])
    out["pins"] = pins
    arcs = []
    for o in cell.outputs:
        for tg in liberty.pin_group(g, o).get_groups("timing"):
            pin, when = str(tg["related_pin"]).strip('"'), tg.get("when")
            when = None if when is None else str(when).strip('"')
            tabs = liberty.arc_tables(lib, cell.name, pin, o, when)
            arcs.append(dict(label=f"{pin} -> {o}" + (f" when {when}" if when else ""),
                             type=str(tg["timing_type"]).strip('"'),
                             values={k: liberty.bilinear(*tabs[k], slew, load) for k in tabs}))
    out["arcs"] = arcs
    if method(cell) == "pulse":     # the pulse: from the clock edge's CKP rise to its fall, at 50 %
        from .characterise import _pulse_pins
        o = _pulse_pins(cell)["out"]
        a = next(a for a in arcs if a["label"].endswith(f"-> {o}"))["values"]
        out["pulse_width"] = a["cell_fall"] - a["cell_rise"]
    if len(arcs) == 1:
        out.update(arcs[0]["values"])
    if method(cell) == "latch":
        P = _latch_pins(cell)
        con = liberty.constraint_tables(lib, cell.name, P["data"], P["enable"])
        out["constraints"] = {f"{kind} {e}": liberty.bilinear(*con[kind][e], slew, slew)
                              for kind in ("setup", "hold") for e in ("rise", "fall")}
        out["constraints"][f"{P['enable']} min pulse width"] = liberty.linear(*con["width"], slew)
        out["max_cap"] = float(liberty.pin_group(g, cell.outputs[0])["max_capacitance"])
    return out


def text(name: str, libs: dict) -> str:
    """The datasheet of one cell; libs: corner -> parsed Liberty."""
    c = cells.get(name)
    t = template()
    s = t["characterisation"]
    slew, load = s["datasheet_slew"], s["datasheet_load"]
    cv = layout.canvas(c)
    site, H = t["row"]["site_width"], t["row"]["height"]
    sites = round(cv.width / site)
    sub = c.netlist()
    devs = {}
    for d in sub.devices:
        key = f"{d.model} W={d.w:g} L={d.l:g}"
        devs[key] = devs.get(key, 0) + 1
    vals = {corner: _our(lib, c, slew, load) for corner, lib in libs.items()}
    first = next(iter(vals.values()))
    lines = [f"# {name}", "",
             f"Generated by `python -m latchshift.views datasheets` from `cells/{name}/`, the layout generator and "
             "our Liberty files in `lib/`; do not edit.", "",
             f"![{name} layout](../../build/datasheets/{name}.svg)", "",
             f"(Layout picture rendered into `build/datasheets/` by the same command; not committed.)", "",
             "| | |", "|---|---|",
             f"| function | {c.params.get('function', '')} |",
             f"| kind | {c.kind} |",
             f"| supply | {c.supply if c.kind not in ('tap', 'fill') else '-'} |",
             f"| size | {sites} sites ({site} um), {cv.width:.2f} um x {H:.2f} um = {cv.width * H:.4g} um^2 "
             f"(Liberty area {first['area']:g}) |",
             f"| transistors | {len(sub.devices)}" + ("" if not devs else ": " + ", ".join(
                 f"{n} x {k}" for k, n in sorted(devs.items()))) + " |", "",
             "## Pins", "", "| pin | direction | supply | capacitance (pF) |", "|---|---|---|---|"]
    for p in sub.ports:
        if p in liberty.SUPPLIES:
            role = ROLE[p].format(y=t["vddl"]["y"])
            if p in ("VDDH", "VDDL") and p != c.supply and c.kind not in ("tap", "fill"):
                role += "; crosses the cell, not used by its devices"
            lines.append(f"| {p} | inout | {role} | - |")
        else:
            info = first["pins"].get(p, {})
            caps = " / ".join(f"{corner} {_g(v['pins'][p]['cap'])}" for corner, v in vals.items()
                              if "cap" in v["pins"].get(p, {}))
            lines.append(f"| {p} | {info.get('direction', '?')} | {info.get('related_power_pin', '?')} / "
                         f"{info.get('related_ground_pin', '?')} | {caps or '-'} |")
    lines += ["", "## Characterisation", ""]
    n_arcs = len(first["arcs"])
    arc_col = n_arcs > 1
    if n_arcs:
        lines += [f"At input slew {slew} ns and load {load} pF, bilinear from the Liberty tables "
                  f"(delays at {s['delay_pct']} %, transitions {s['slew_lower_pct']}..{s['slew_upper_pct']} % "
                  "of the pin's supply; energy per output transition excludes 1/2 C_load V^2"
                  + ("; the energy of an event is listed once, on its first output" if arc_col else "") + ").", "",
                  "| corner | Liberty | " + ("arc | " if arc_col else "") + "cell_rise (ps) | cell_fall (ps) | "
                  "rise_transition (ps) | fall_transition (ps) | rise energy (fJ) | fall energy (fJ) | leakage (nW) |",
                  "|---|---|" + ("---|" if arc_col else "") + "---|---|---|---|---|---|---|"]
    else:
        lines += ["| corner | Liberty | leakage (nW) |", "|---|---|---|"]
    for corner, v in vals.items():
        leak = f"{_g(v['leak'])}" + ("" if not v["states"] else " (" + ", ".join(
            f"{w}: {_g(x)}" for w, x in v["states"]) + ")")
        libname = f"`lib/{liberty.lib_path(corner).name}`"
        for k_arc, a in enumerate(v["arcs"]):
            x = a["values"]
            lines.append(f"| {corner} | {libname} | " + (f"{a['label']} ({a['type']}) | " if arc_col else "")
                         + " | ".join(_g(x[k] * 1000) for k in liberty.DELAYS) + " | "
                         + " | ".join(_g(x[k] * 1000) if k in x else "-" for k in liberty.POWERS)
                         + " | " + (leak if k_arc == 0 else "as above") + " |")
        if not v["arcs"]:
            lines.append(f"| {corner} | {libname} | {leak} |")
    if "pulse_width" in first:
        lines += ["", f"Pulse width (CKP high, 50 % to 50 %: cell_fall - cell_rise of the rising_edge arc) at clock slew "
                  f"{slew} ns and load {load} pF: " + ", ".join(f"{corner} {_g(v['pulse_width'] * 1000)} ps"
                                                            for corner, v in vals.items()) + "."]
    if "constraints" in first:
        keys = list(first["constraints"])
        from .characterise import _latch_pins
        P = _latch_pins(c)
        en, d = P["enable"], P["data"]
        pair = (f"{d}; {P['data_n']}, driven as its complement, has the same with rise and fall exchanged"
                if P["data_n"] else d)
        outs = " and on ".join(c.outputs)
        lines += ["", f"Constraints of the data ({pair}) against {en} falling, and the {en} high pulse that writes, "
                  f"at {en} and data slew {slew} ns, from the Liberty tables: bisected on the extracted netlist with "
                  f"{first['max_cap']:g} pF (the outputs' max_capacitance) on {outs}.", "",
                  "| corner | " + " | ".join(f"{k} (ps)" for k in keys) + " |", "|---|" + "---|" * len(keys)]
        for corner, v in vals.items():
            lines.append(f"| {corner} | " + " | ".join(_g(v["constraints"][k] * 1000) for k in keys) + " |")
    if c.kind in KIT_CELL:
        k = kit_values(c.kind, slew, load)
        tt = vals.get("tt")
        lines += ["", "## Comparison with the kit", "",
                  f"Kit {k['name']} at tt 25 C 1.80 V, read from `sky130A/{KIT_LIB.as_posix()}` and interpolated at "
                  f"the same slew and load (a reference, not a cell of this library): "
                  f"cell_rise {_g(k['cell_rise'] * 1000)} ps, cell_fall {_g(k['cell_fall'] * 1000)} ps, "
                  f"rise_transition {_g(k['rise_transition'] * 1000)} ps, fall_transition "
                  f"{_g(k['fall_transition'] * 1000)} ps, A capacitance {_g(k['cap'])} pF, area {k['area']:g} um^2, "
                  f"leakage {_g(k['leak'])} nW."]
        if tt:
            lines.append("")
            lines.append(f"{name} at tt ({c.supply} = {t['corners']['tt'][c.supply.lower()]} V): cell_rise "
                         f"{tt['cell_rise'] / k['cell_rise']:.2f}x, cell_fall {tt['cell_fall'] / k['cell_fall']:.2f}x, "
                         f"area {tt['area'] / k['area']:.2f}x the kit cell's.")
    return "\n".join(lines) + "\n"


def outputs(lib_dir: Path = liberty.LIB_DIR) -> dict[Path, str]:
    libs = {}
    for corner in template()["corners"]:
        libs[corner] = liberty.parse(liberty.lib_path(corner, lib_dir))
    from .characterise import row_cells
    return {cells.get(n).folder / f"{n}_datasheet.md": text(n, libs) for n in row_cells()}


def picture(name: str) -> Path:
    PICTURES.mkdir(parents=True, exist_ok=True)
    path = PICTURES / f"{name}.svg"
    tmp = path.with_name(f"{path.name}.tmp{os.getpid()}")
    layout.canvas(cells.get(name)).to_gds().write_svg(str(tmp), scaling=100, background="#ffffff")
    os.replace(tmp, path)
    return path


def write_all(lib_dir: Path = liberty.LIB_DIR) -> list[Path]:
    files = outputs(lib_dir)          # everything computed before anything is written
    written = []
    for path, body in files.items():
        name = path.parent.name
        picture(name)
        tmp = path.with_name(f"{path.name}.tmp{os.getpid()}")
        tmp.write_text(body)
        os.replace(tmp, path)
        written.append(path.relative_to(ROOT) if path.is_relative_to(ROOT) else path)
    return written
