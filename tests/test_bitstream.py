"""The configuration array model and the versioned bitstream file."""
import random
from pathlib import Path

import pytest

from latchshift import bitstream
from latchshift.config import LatchshiftError

CASES = Path(__file__).parent / "cases"


def test_fields_fit_the_array_without_overlap():
    used = []
    for start, width in bitstream.TILE_FIELDS.values():
        used += range(start, start + width)
    assert len(used) == len(set(used)) == 57
    assert max(used) < bitstream.ROWS * bitstream.COLS


def test_model_write_read_and_no_disturb():
    rng = random.Random(5)
    arr = bitstream.ConfigArray()
    words = {a: [rng.randint(0, 1) for _ in range(arr.cols)] for a in range(arr.rows)}
    for a, w in words.items():
        arr.write(a, w)
    arr.write(3, [1] * arr.cols)
    words[3] = [1] * arr.cols
    for a, w in words.items():
        assert arr.read(a) == w


def test_round_trip_file(tmp_path):
    bs = bitstream.Bitstream()
    for x, y in ((0, 0), (1, 0), (0, 1), (1, 1)):
        t = bs.tile(x, y)
        bitstream.set_field(t, "lut_init", 0x8000 >> x)
        bitstream.set_field(t, "reg_out", y)
    p = tmp_path / "macro.lsbs"
    bs.save(p)
    back = bitstream.load(p)
    assert back.text() == bs.text()
    assert bitstream.get_field(back.tile(1, 1), "lut_init") == 0x4000
    assert bitstream.get_field(back.tile(0, 1), "reg_out") == 1


def test_good_case_loads():
    bs = bitstream.load(CASES / "bitstream_good.lsbs")
    assert bitstream.get_field(bs.tile(0, 0), "lut_init") == 0x8000
    assert bitstream.get_field(bs.tile(0, 0), "reg_out") == 1


@pytest.mark.parametrize("case,message", [
    ("bitstream_bad_length.lsbs", "must be 8 bits"),
    ("bitstream_bad_version.lsbs", "unknown bitstream version '7'"),
    ("bitstream_bad_address.lsbs", "address 9 outside 0..7"),
    ("bitstream_missing_frame.lsbs", "lacks frames [5]"),
])
def test_bad_bitstream_is_refused(case, message):
    with pytest.raises(LatchshiftError) as e:
        bitstream.load(CASES / case)
    assert message in str(e.value) and case in str(e.value) and "\n" not in str(e.value)


def test_bad_model_use():
    arr = bitstream.ConfigArray()
    with pytest.raises(LatchshiftError):
        arr.write(8, [0] * 8)
    with pytest.raises(LatchshiftError):
        arr.write(0, [0] * 7)
    with pytest.raises(LatchshiftError):
        bitstream.set_field(arr, "lut_init", 1 << 16)
