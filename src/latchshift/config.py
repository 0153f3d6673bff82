"""Paths, the template table and the tool / PDK checks every step uses."""
from __future__ import annotations

import hashlib
import os
import re
import shutil
import threading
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


def kit_model_lib() -> Path:
    return pdk_root() / "libs.tech" / "combined" / "sky130.lib.spice"


def model_section(section: str) -> str:
    """The kit's model library section (`.lib section` .. `.endl`) of combined/sky130.lib.spice, its lines
    as the kit writes them, each .include made absolute (the kit's own files, read where they lie)."""
    kit = kit_model_lib()
    if not kit.is_file():
        raise LatchshiftError(f"PDK_ROOT: {kit} not found")
    m = re.search(rf"^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl\s+{re.escape(section)}\s*$", kit.read_text(),
                  re.M | re.S | re.I)
    if not m:
        raise LatchshiftError(f"{kit}: no model section '{section}'")

    def absolute(mm):
        return f'{mm.group(1)}"{(kit.parent / mm.group(2).strip(chr(34) + chr(39))).resolve()}"'
    body = re.sub(r"^(\.include[ \t]+)(\S+)[ \t]*$", absolute, m.group(1), flags=re.M | re.I)
    return f"* the section '{section}' of {kit} (latchshift.config.model_lib)\n.lib {section}{body}.endl {section}\n"


def model_lib(section: str) -> Path:
    """A library file holding the kit's model section `section` alone, for `.lib "<file>" section`. The model
    cards are the kit's own files, included where they lie; only the other 18 sections are left out: ngspice
    reads the includes of every section of a library file before it picks one, which cost 5.7 s of CPU per
    ngspice process with the kit's file and 0.2 s with this one (tests/test_models.py: same results)."""
    text = model_section(section)
    dest = BUILD / "models" / f"sky130_{section}_{hashlib.sha256(text.encode()).hexdigest()[:12]}.lib.spice"
    if not dest.is_file():
        dest.parent.mkdir(parents=True, exist_ok=True)
        tmp = dest.with_suffix(f".tmp{os.getpid()}.{threading.get_ident()}")     # threads and processes alike
        tmp.write_text(text)
        os.replace(tmp, dest)
    return dest


def cell_build(cell: str) -> Path:
    d = BUILD / "cells" / cell
    d.mkdir(parents=True, exist_ok=True)
    return d
