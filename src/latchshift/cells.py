"""The cell registry: every folder under cells/ with a cell.toml is a cell."""
from __future__ import annotations

import tomllib
from dataclasses import dataclass
from pathlib import Path

from .config import CELLS, LatchshiftError, template
from . import cdl

KINDS = ("inv", "buf", "tiehi", "tielo", "tap", "fill", "cfglatch", "nand2", "nor2", "custom")


@dataclass
class Cell:
    name: str
    folder: Path
    kind: str
    supply: str
    params: dict

    @property
    def cdl_path(self) -> Path:
        return self.folder / f"{self.name}.cdl"

    @property
    def verilog_path(self) -> Path:
        return self.folder / f"{self.name}.v"

    def netlist(self) -> cdl.Subckt:
        sub = cdl.parse(self.cdl_path)
        if sub.name != self.name:
            raise LatchshiftError(f"{self.cdl_path}: .SUBCKT is '{sub.name}', expected '{self.name}'")
        return sub

    @property
    def vddl_track(self) -> bool:
        """The cell carries the VDDL met2 track (and a VDDL pin) exactly when its CDL has a VDDL port: the
        VDDL cells (those that draw from VDDL, and the transmission-gate cells of the VDDL logic and routing,
        whose signals are VDDL) and the fill / tap variants made for VDDL rows (lsc_filll_*, lsc_tapl). A
        VDDH cell that draws nothing from VDDL leaves met2 free, so that rows of VDDH cells carry no VDDL
        rail (`vddl_rule` checks the CDL)."""
        return "VDDL" in self.netlist().ports

    @property
    def inputs(self) -> list[str]:
        return list(self.params.get("inputs", []))

    @property
    def input_supply(self) -> str:
        """The supply whose swing the inputs have (a level-converting cell's differs from its own)."""
        return self.params.get("input_supply", self.supply)

    @property
    def outputs(self) -> list[str]:
        return list(self.params.get("outputs", []))

    @property
    def complements(self) -> dict[str, str]:
        """cell.toml complements = {PIN_N = "PIN"}: PIN_N is always driven as !PIN (a transmission gate's
        select in both polarities); every step, state and arc keeps the pair complementary."""
        comp = self.params.get("complements", {})
        spec = self.folder / "cell.toml"
        if not isinstance(comp, dict):
            raise LatchshiftError(f"{spec}: complements must be a table PIN_N = \"PIN\"")
        for n, p in comp.items():
            if n not in self.inputs or p not in self.inputs or n == p or p in comp:
                raise LatchshiftError(f"{spec}: complements {n} = \"{p}\" must pair two different inputs, "
                                      "the second not itself a complement")
        if len(set(comp.values())) != len(comp):
            raise LatchshiftError(f"{spec}: complements give one input two complements")
        return dict(comp)

    def legal_codes(self) -> list[int]:
        """Input codes (bit i = input i) in which every complement pin is the inverse of its pin, in the
        order of the code of the other (free) inputs."""
        comp = self.complements
        idx = {p: i for i, p in enumerate(self.inputs)}
        free = [p for p in self.inputs if p not in comp]
        out = []
        for k in range(2 ** len(free)):
            code = 0
            for j, p in enumerate(free):
                code |= (k >> j & 1) << idx[p]
            for n, p in comp.items():
                code |= (1 - (code >> idx[p] & 1)) << idx[n]
            out.append(code)
        return sorted(out, key=lambda c: sum((c >> idx[p] & 1) << j for j, p in enumerate(free)))

    def pin_supply(self, pin: str) -> str:
        """The supply whose swing a pin has: cell.toml pin_supply = {PIN = "VDDH"} (a routing cell's
        selects from configuration latches), else input_supply for inputs and supply for outputs."""
        ps = self.params.get("pin_supply", {})
        spec = self.folder / "cell.toml"
        if not isinstance(ps, dict) or any(p not in self.inputs + self.outputs for p in ps) \
                or any(v not in ("VDDH", "VDDL") for v in ps.values()):
            raise LatchshiftError(f"{spec}: pin_supply must map pins of the cell to VDDH or VDDL")
        if pin in ps:
            return ps[pin]
        return self.input_supply if pin in self.inputs else self.supply


def names() -> list[str]:
    return sorted(p.parent.name for p in CELLS.glob("*/cell.toml"))


def get(name: str) -> Cell:
    folder = CELLS / name
    spec = folder / "cell.toml"
    if not spec.is_file():
        known = ", ".join(names())
        raise LatchshiftError(f"unknown cell '{name}' (known: {known})")
    prefix = template()["library"]["prefix"]
    if not name.startswith(prefix):
        raise LatchshiftError(f"{spec}: cell name must start with '{prefix}'")
    with open(spec, "rb") as f:
        params = tomllib.load(f)
    kind = params.get("kind")
    if kind == "custom" and "generator" not in params:
        raise LatchshiftError(f"{spec}: kind 'custom' needs generator = \"module:function\"")
    if kind not in KINDS:
        raise LatchshiftError(f"{spec}: kind '{kind}' is not one of {KINDS}")
    supply = params.get("supply", "VDDH")
    if supply not in ("VDDH", "VDDL"):
        raise LatchshiftError(f"{spec}: supply must be VDDH or VDDL")
    return Cell(name, folder, kind, supply, params)


def vddl_rule(cell: Cell) -> str | None:
    """The library's VDDL rule on a cell's CDL: a cell that draws from VDDL, or whose supply is VDDL (a
    transmission-gate cell of the VDDL logic), has the VDDL port (and so the track and a place in a VDDL row);
    a VDDH cell that draws nothing from VDDL has none (it would block met2 in every row it sits in), except
    the fill and tap variants made for VDDL rows. None if kept, else why."""
    sub = cell.netlist()
    uses = any("VDDL" in (d.d, d.g, d.s, d.b) for d in sub.devices)
    if (uses or cell.supply == "VDDL") and "VDDL" not in sub.ports:
        return (f"{cell.cdl_path}: a VDDL cell ({'draws from VDDL' if uses else 'supply VDDL'}), but VDDL is not "
                "a port")
    if "VDDL" in sub.ports and not uses and cell.supply != "VDDL" and cell.kind not in ("fill", "tap"):
        return f"{cell.cdl_path}: VDDL is a port, but no device draws from it (a {cell.kind} cell would block met2)"
    return None


def swing_violations(instances: list[tuple[str, str, dict]]) -> list[str]:
    """A macro's netlist (cell, instance, {pin: net}) against the library's device rule at the level of
    nets: a net whose every driver is a VDDH output (a configuration latch's Q, a level-converting
    flip-flop's Q) may only enter inputs made for VDDH levels (pin_supply VDDH: regular NMOS), and a net
    whose every driver is a VDDL output only inputs made for VDDL levels (lvt NMOS, or a level converter's
    VDDL input). Only pins that reach a transistor gate in the cell's CDL are judged (a transmission
    gate's terminals pass either level). Nets with drivers of both swings (a routing track a registered output may drive) and nets
    with no driver in the list (the macro's ports) are not judged."""
    drivers: dict[str, set[str]] = {}
    for c, _, conns in instances:
        cell = get(c)
        for p in cell.outputs:
            if p in conns:
                drivers.setdefault(conns[p], set()).add(cell.pin_supply(p))
    bad = []
    gates: dict[str, set[str]] = {}
    for c, name, conns in instances:
        cell = get(c)
        if c not in gates:
            gates[c] = {d.g for d in cell.netlist().devices}
        for p in cell.inputs:
            if p not in gates[c]:
                continue
            sw = drivers.get(conns.get(p), set())
            if len(sw) == 1 and cell.pin_supply(p) not in sw:
                bad.append(f"{name} ({c}) pin {p}: net {conns[p]} carries {next(iter(sw))} levels only, the pin "
                           f"is made for {cell.pin_supply(p)} levels")
    return bad
