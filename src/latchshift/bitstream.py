"""The configuration array model and the tile bitstream file.

The array is a latch array in the manner of configuration frames: `rows` word lines, each selected by a
row address through a decoder, and `cols` bit lines; a write drives the bit lines with a word and raises
one word line; a read returns the latched word. One logic tile needs

    16 LUT bits + 1 output-mux bit + 12 connection-box bits (4 LUT inputs x 3-bit track select)
    + 24 switch-box bits (disjoint switch box, 4 tracks x 6 pass gates) + 4 output-driver bits = 57,

held in an 8 x 8 array (64 latches, 7 spare). The bit map is TILE_FIELDS below.

Bitstream file, version 1 (text, one tile or one macro):

    latchshift-bitstream 1
    geometry <rows> <cols>
    tile <x> <y>                 # starts a tile's frames; a single-tile file may omit it (tile 0 0)
    frame <address> <bits>       # address 0 .. rows-1; bits: cols characters of 0/1, bit 0 first
    # comments and blank lines are ignored

Every tile lists every address exactly once.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from .config import LatchshiftError

MAGIC = "latchshift-bitstream"
VERSION = 1
ROWS, COLS = 8, 8

# field name -> (first bit, width) in the tile's 64-bit image; bit k lives at frame k // COLS, column k % COLS
TILE_FIELDS = {
    "lut_init": (0, 16),      # LUT output = lut_init[{I3, I2, I1, I0}]
    "reg_out": (16, 1),       # 1: the output mux takes the LCFF's Q (VDDH); 0: the LUT output (VDDL)
    "cb_sel": (17, 12),       # 3 bits per LUT input I0..I3: which of 8 tracks drives it
    "sb": (29, 24),           # switch-box pass gates, 6 per track index
    "obuf": (53, 4),          # which tracks the logic element's output drives
}


class ConfigArray:
    """Python model of the latch array: write(address, word) and read(address)."""

    def __init__(self, rows: int = ROWS, cols: int = COLS):
        if rows < 1 or cols < 1:
            raise LatchshiftError(f"bitstream: bad geometry {rows} x {cols}")
        self.rows, self.cols = rows, cols
        self._bits = [[0] * cols for _ in range(rows)]

    def _check_address(self, address: int):
        if not isinstance(address, int) or not 0 <= address < self.rows:
            raise LatchshiftError(f"bitstream: address {address} outside 0..{self.rows - 1}")

    def write(self, address: int, word: list[int] | str):
        self._check_address(address)
        bits = [int(c) for c in word] if isinstance(word, str) else list(word)
        if len(bits) != self.cols or any(b not in (0, 1) for b in bits):
            raise LatchshiftError(f"bitstream: word for address {address} must be {self.cols} bits of 0/1")
        self._bits[address] = bits

    def read(self, address: int) -> list[int]:
        self._check_address(address)
        return list(self._bits[address])

    def image(self) -> list[int]:
        return [b for row in self._bits for b in row]


@dataclass
class Bitstream:
    rows: int = ROWS
    cols: int = COLS
    tiles: dict = field(default_factory=dict)    # (x, y) -> ConfigArray

    def tile(self, x: int = 0, y: int = 0) -> ConfigArray:
        return self.tiles.setdefault((x, y), ConfigArray(self.rows, self.cols))

    def text(self) -> str:
        out = [f"{MAGIC} {VERSION}", f"geometry {self.rows} {self.cols}"]
        for (x, y), arr in sorted(self.tiles.items()):
            out.append(f"tile {x} {y}")
            for a in range(self.rows):
                out.append(f"frame {a} {''.join(map(str, arr.read(a)))}")
        return "\n".join(out) + "\n"

    def save(self, path: Path):
        path = Path(path)
        tmp = path.with_suffix(path.suffix + ".tmp")
        tmp.write_text(self.text())
        tmp.replace(path)


def load(path: Path) -> Bitstream:
    path = Path(path)
    if not path.is_file():
        raise LatchshiftError(f"{path}: bitstream file not found")
    lines = [(n, l.split("#", 1)[0].split()) for n, l in enumerate(path.read_text().splitlines(), 1)]
    lines = [(n, t) for n, t in lines if t]
    if not lines or lines[0][1][0] != MAGIC or len(lines[0][1]) != 2:
        raise LatchshiftError(f"{path}:1: not a latchshift bitstream (expected '{MAGIC} {VERSION}')")
    if lines[0][1][1] != str(VERSION):
        raise LatchshiftError(f"{path}:1: unknown bitstream version '{lines[0][1][1]}' (this tool reads {VERSION})")
    if len(lines) < 2 or lines[1][1][0] != "geometry" or len(lines[1][1]) != 3:
        raise LatchshiftError(f"{path}:{lines[1][0] if len(lines) > 1 else 1}: expected 'geometry <rows> <cols>'")
    try:
        rows, cols = int(lines[1][1][1]), int(lines[1][1][2])
    except ValueError:
        raise LatchshiftError(f"{path}:{lines[1][0]}: bad geometry")
    bs = Bitstream(rows, cols)
    seen: dict = {}
    current = None
    for n, t in lines[2:]:
        where = f"{path}:{n}"
        if t[0] == "tile" and len(t) == 3:
            try:
                current = (int(t[1]), int(t[2]))
            except ValueError:
                raise LatchshiftError(f"{where}: bad tile coordinates")
            if current in seen:
                raise LatchshiftError(f"{where}: tile {current} given twice")
            seen[current] = set()
            bs.tile(*current)
        elif t[0] == "frame" and len(t) == 3:
            if current is None:
                current = (0, 0)
                seen[current] = set()
                bs.tile(0, 0)
            try:
                address = int(t[1])
            except ValueError:
                raise LatchshiftError(f"{where}: bad address '{t[1]}'")
            if not 0 <= address < rows:
                raise LatchshiftError(f"{where}: address {address} outside 0..{rows - 1}")
            if address in seen[current]:
                raise LatchshiftError(f"{where}: address {address} given twice")
            if len(t[2]) != cols or set(t[2]) - {"0", "1"}:
                raise LatchshiftError(f"{where}: frame must be {cols} bits of 0/1, got '{t[2]}'")
            bs.tile(*current).write(address, t[2])
            seen[current].add(address)
        else:
            raise LatchshiftError(f"{where}: cannot read '{' '.join(t)}'")
    for tile, addrs in seen.items():
        if len(addrs) != rows:
            missing = sorted(set(range(rows)) - addrs)
            raise LatchshiftError(f"{path}: tile {tile} lacks frames {missing}")
    if not seen:
        raise LatchshiftError(f"{path}: no frames")
    return bs


def set_field(arr: ConfigArray, name: str, value: int):
    """Write one field of TILE_FIELDS into the array, bit 0 first."""
    if name not in TILE_FIELDS:
        raise LatchshiftError(f"bitstream: unknown field '{name}'")
    start, width = TILE_FIELDS[name]
    if not 0 <= value < 1 << width:
        raise LatchshiftError(f"bitstream: {name} = {value} does not fit {width} bits")
    for k in range(width):
        bit = start + k
        a, c = divmod(bit, arr.cols)
        word = arr.read(a)
        word[c] = value >> k & 1
        arr.write(a, word)


def get_field(arr: ConfigArray, name: str) -> int:
    if name not in TILE_FIELDS:
        raise LatchshiftError(f"bitstream: unknown field '{name}'")
    start, width = TILE_FIELDS[name]
    img = arr.image()
    return sum(img[start + k] << k for k in range(width))
