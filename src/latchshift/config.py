"""Paths, the template table and the tool / PDK checks every step uses."""
from __future__ import annotations

import os
import shutil
import tomllib
from functools import lru_cache
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BUILD = Path(os.environ.get("LATCHSHIFT_BUILD", ROOT / "build"))
CELLS = Path(os.environ.get("LATCHSHIFT_CELLS", ROOT / "cells"))
TEMPLATES = ROOT / "templates"
TECH = ROOT / "tech"


class LatchshiftError(Exception):
    """A failure the user can act on; printed as one line naming the cell, check and file."""


@lru_cache(maxsize=None)
def template() -> dict:
    with open(TECH / "template.toml", "rb") as f:
        return tomllib.load(f)


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LatchshiftError("PDK_ROOT is not set: point it at the folder holding sky130A")
    pdk = Path(root) / os.environ.get("PDK", "sky130A")
    if not (pdk / "libs.tech").is_dir():
        raise LatchshiftError(f"PDK_ROOT: {pdk}/libs.tech not found (need sky130A under PDK_ROOT)")
    return pdk


def tool(name: str) -> str:
    path = shutil.which(name)
    if not path:
        raise LatchshiftError(f"tool '{name}' not found on PATH")
    return path


def model_lib() -> Path:
    return pdk_root() / "libs.tech" / "combined" / "sky130.lib.spice"


def cell_build(cell: str) -> Path:
    d = BUILD / "cells" / cell
    d.mkdir(parents=True, exist_ok=True)
    return d
