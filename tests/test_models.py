"""How ngspice is run: the kit's model section in a file of its own, one thread per process.

- every corner's section (latchshift.config.model_lib) gives the same measured figures, digit for digit, as the
  kit's combined/sky130.lib.spice (every device type the cells use: regular, lvt and hvt, both corners);
- an unknown section is one line naming the kit's file;
- ngspice started by latchshift.tools.run runs one thread (counted in /proc/PID/task while it runs); without
  the .spiceinit the same run starts a second thread (the count can fail).
"""
import os
import re
import threading
import time
from pathlib import Path

import pytest

from latchshift import tools
from latchshift.config import LatchshiftError, kit_model_lib, model_lib, template

DECK = """* inverters of every device type the cells use
.lib "{lib}" {section}
.temp {temp}
VH VH 0 {vdd}
VA A 0 PULSE(0 {vdd} 0.1n 20p 20p 0.5n 1n)
XP1 Y1 A VH VH sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XN1 Y1 A 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2 Y2 Y1 VH VH sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XN2 Y2 Y1 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
C2 Y2 0 2f
.control
op
print i(VH) v(Y1) v(Y2)
tran 1p 1.2n
meas tran d1 trig v(A) val={half} rise=1 targ v(Y1) val={half} fall=1
meas tran d2 trig v(A) val={half} rise=1 targ v(Y2) val={half} rise=1
meas tran q integ i(VH) from=0.1n to=1.1n
.endc
.end
"""


def measured(log: str) -> dict[str, str]:
    return dict(re.findall(r"^\s*(\S+)\s+=\s+(\S+)", log, re.M))


@pytest.mark.parametrize("corner", list(template()["corners"]))
def test_model_section_gives_the_kit_library_figures(corner, tmp_path):
    cn = template()["corners"][corner]
    got = {}
    for name, lib in (("kit", kit_model_lib()), ("section", model_lib(cn["model"]))):
        deck = tmp_path / f"{name}.spice"
        deck.write_text(DECK.format(lib=lib, section=cn["model"], temp=cn["temp"], vdd=cn["vddh"], half=cn["vddh"] / 2))
        got[name] = measured(tools.run(["ngspice", "-b", str(deck)], tmp_path, tmp_path / f"{name}.log", name))
    for k in ("d1", "d2", "q", "i(vh)", "v(y1)", "v(y2)"):
        assert k in got["kit"], (k, got["kit"])
    assert got["section"] == got["kit"]
    assert float(got["kit"]["d1"]) > 0 and float(got["kit"]["d2"]) > float(got["kit"]["d1"])


def test_model_section_is_the_kits_text():
    text = Path(model_lib("tt")).read_text()
    kit = kit_model_lib()
    assert re.search(r"^\.lib tt$", text, re.M) and re.search(r"^\.endl tt$", text, re.M)
    assert len(re.findall(r"^\.lib ", text, re.M)) == 1
    incs = re.findall(r'^\.include "([^"]+)"', text, re.M)
    assert incs and all(Path(i).is_file() and Path(i).is_relative_to(kit.parent.resolve()) for i in incs)
    assert any(i.endswith("models_fet.spice") for i in incs)


def test_unknown_model_section_is_one_line():
    with pytest.raises(LatchshiftError, match=r"sky130\.lib\.spice: no model section 'nosection'$"):
        model_lib("nosection")


def chain_deck(d: Path, n: int = 100) -> Path:
    lines = ["* inverter chain", f'.lib "{model_lib("tt")}" tt', "VH VH 0 1.8", "VA n0 0 PULSE(0 1.8 0.1n 20p 20p 0.5n 1n)"]
    for i in range(n):
        lines += [f"XP{i} n{i + 1} n{i} VH VH sky130_fd_pr__pfet_01v8 w=0.84 l=0.15",
                  f"XN{i} n{i + 1} n{i} 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15"]
    lines += [".tran 1p 1.5n", ".meas tran d trig v(n0) val=0.9 rise=1 targ v(n20) val=0.9 rise=1", ".end"]
    deck = d / "chain.spice"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def most_threads(d: Path) -> int:
    """Run the chain through tools.run; the most threads its ngspice process had at any sample."""
    deck = chain_deck(d)
    err = []
    t = threading.Thread(target=lambda: err.append(tools.run(["ngspice", "-b", str(deck)], d, d / "chain.log", "chain")))
    t.start()
    most = 0
    while t.is_alive():
        for pid in os.listdir("/proc"):
            if not pid.isdigit():
                continue
            try:
                stat = Path(f"/proc/{pid}/stat").read_text()
                if "(ngspice)" in stat and int(stat.rsplit(")", 1)[1].split()[1]) == os.getpid():
                    most = max(most, len(os.listdir(f"/proc/{pid}/task")))
            except (OSError, ValueError, IndexError):
                continue
        time.sleep(0.02)
    t.join()
    assert err and re.search(r"^d\s+=", err[0], re.M), "the chain ran to its end"
    return most


def test_ngspice_runs_one_thread(tmp_path):
    assert most_threads(tmp_path) == 1


def test_ngspice_without_spiceinit_starts_a_second_thread(tmp_path, monkeypatch):
    monkeypatch.setattr(tools, "SPICEINIT", "* no settings\n")
    assert most_threads(tmp_path) == 2
