"""Reading and checking the hand-written transistor-level CDL of a cell."""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from .config import LatchshiftError, template

MODELS = {
    "sky130_fd_pr__nfet_01v8": "n",
    "sky130_fd_pr__nfet_01v8_lvt": "n",
    "sky130_fd_pr__pfet_01v8": "p",
}


@dataclass
class Device:
    name: str
    d: str
    g: str
    s: str
    b: str
    model: str
    w: float
    l: float

    @property
    def kind(self) -> str:
        return MODELS[self.model]


@dataclass
class Subckt:
    name: str
    ports: list[str]
    devices: list[Device] = field(default_factory=list)
    path: Path | None = None


def _value(text: str, where: str) -> float:
    m = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)(u)?", text.strip().lower())
    if not m:
        raise LatchshiftError(f"{where}: bad value '{text}'")
    v = float(m.group(1))
    return v if m.group(2) or v > 1e-3 else v * 1e6


def parse(path: Path) -> Subckt:
    """Parse one .SUBCKT with X-card sky130 devices; raise LatchshiftError on anything malformed."""
    path = Path(path)
    if not path.is_file():
        raise LatchshiftError(f"{path}: CDL file not found")
    rules = template()["rules"]
    sub: Subckt | None = None
    ended = False
    for num, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.strip()
        where = f"{path}:{num}"
        if not line or line.startswith("*"):
            continue
        tok = line.split()
        head = tok[0].upper()
        if head == ".SUBCKT":
            if sub is not None:
                raise LatchshiftError(f"{where}: more than one .SUBCKT")
            if len(tok) < 3:
                raise LatchshiftError(f"{where}: .SUBCKT needs a name and ports")
            sub = Subckt(tok[1], tok[2:], path=path)
        elif head == ".ENDS":
            if sub is None:
                raise LatchshiftError(f"{where}: .ENDS without .SUBCKT")
            ended = True
        elif head.startswith("X"):
            if sub is None or ended:
                raise LatchshiftError(f"{where}: device outside .SUBCKT")
            params = {k.upper(): v for k, v in (t.split("=", 1) for t in tok if "=" in t)}
            pos = [t for t in tok[1:] if "=" not in t]
            if len(pos) != 5:
                raise LatchshiftError(f"{where}: device needs D G S B and a model, got {pos}")
            model = pos[4]
            if model not in MODELS:
                raise LatchshiftError(f"{where}: unknown device model '{model}'")
            if "W" not in params or "L" not in params:
                raise LatchshiftError(f"{where}: device needs W= and L=")
            dev = Device(tok[0], *pos[:4], model, _value(params["W"], where), _value(params["L"], where))
            if dev.l < rules["min_l"] - 1e-9:
                raise LatchshiftError(f"{where}: L={dev.l} below {rules['min_l']}")
            if dev.kind == "n" and dev.w < rules["min_nfet_w_stdcell"] - 1e-9:
                raise LatchshiftError(f"{where}: nfet W={dev.w} below {rules['min_nfet_w_stdcell']}")
            for net in pos[:4]:
                if net not in sub.ports and not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", net):
                    raise LatchshiftError(f"{where}: bad net name '{net}'")
            sub.devices.append(dev)
        else:
            raise LatchshiftError(f"{where}: cannot read line '{line}'")
    if sub is None or not ended:
        raise LatchshiftError(f"{path}: no complete .SUBCKT ... .ENDS")
    return sub


def lclayout_netlist(sub: Subckt) -> str:
    """The same circuit in the form lclayout reads (plain M cards, nmos/pmos models)."""
    lines = [f".subckt {sub.name} " + " ".join(sub.ports)]
    for i, d in enumerate(sub.devices):
        model = "nmos" if d.kind == "n" else "pmos"
        lines.append(f"M{i} {d.d} {d.g} {d.s} {d.b} {model} L={d.l}u W={d.w}u")
    lines.append(".ends")
    return "\n".join(lines) + "\n"
