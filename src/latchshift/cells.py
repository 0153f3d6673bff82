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
    def inputs(self) -> list[str]:
        return list(self.params.get("inputs", []))

    @property
    def input_supply(self) -> str:
        """The supply whose swing the inputs have (a level-converting cell's differs from its own)."""
        return self.params.get("input_supply", self.supply)

    @property
    def outputs(self) -> list[str]:
        return list(self.params.get("outputs", []))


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
