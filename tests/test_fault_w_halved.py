"""The fault build tests/faults/w_halved.py on a made-up drawing (the NMOS pair of test_layoutcheck: inn, inp,
dummies and a latch) and a made-up netlist: it halves exactly the named device, in both, and refuses a drawing or
netlist without it."""

from __future__ import annotations

import subprocess
import sys
from pathlib import Path

import pytest
from test_layoutcheck import EVEN, W, made

from sitlatch import layoutcheck

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tests" / "faults" / "w_halved.py"
NETLIST = """* made-up pair
.subckt pair inn inp tail xn xp vss
XM1 xn inn tail vss sky130_fd_pr__nfet_01v8 L=0.35 W=4 nf=4 ad='W/nf*0.29'
+ nrd='0.29 / W' m=1
XM2 xp inp tail vss sky130_fd_pr__nfet_01v8 L=0.35 W=4 nf=4 ad='W/nf*0.29'
+ nrd='0.29 / W' m=1
.ends
"""


def plant(tmp_path: Path, netlist: str = NETLIST, device: str = "M1", gds: Path | None = None) -> tuple[int, str, Path, Path]:
    if gds is None:
        gds = made(EVEN).write(tmp_path / "pair.gds")
    spice = tmp_path / "pair.spice"
    spice.write_text(netlist)
    done = subprocess.run([sys.executable, str(SCRIPT), str(gds), str(spice), device], capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr, gds, spice


def widths(gds: Path) -> dict[str, list[int]]:
    out: dict[str, list[int]] = {}
    for g in layoutcheck.Drawing(gds).gates:
        out.setdefault(g.g.name or "other", []).append(g.w)
    return out


def test_the_script_says_it_is_a_deliberate_fault() -> None:
    assert "deliberate test fault" in SCRIPT.read_text().splitlines()[0].lower()


def test_exactly_the_named_devices_fingers_are_halved(tmp_path: Path) -> None:
    before = widths(made(EVEN).write(tmp_path / "before.gds"))
    rc, out, gds, spice = plant(tmp_path)
    assert rc == 0, out
    after = widths(gds)
    assert len(after["inn"]) == len(before["inn"]) == 4
    assert after["inn"] == [W // 2] * 4
    assert {k: v for k, v in after.items() if k != "inn"} == {k: v for k, v in before.items() if k != "inn"}
    text = spice.read_text()
    assert "XM1 xn inn tail vss sky130_fd_pr__nfet_01v8 L=0.35 W=2 nf=4" in text
    assert text.replace("L=0.35 W=2 nf=4", "L=0.35 W=4 nf=4", 1) == NETLIST


def test_a_drawing_without_the_device_fails(tmp_path: Path) -> None:
    netlist = NETLIST.replace("XM1 xn inn tail vss sky130_fd_pr__nfet_01v8 ", "XM1 xn inn tail vss sky130_fd_pr__nfet_01v8_lvt ")
    rc, out, _, spice = plant(tmp_path, netlist)
    assert rc == 1 and "no nfet_01v8_lvt gate on inn" in out
    assert spice.read_text() == netlist


@pytest.mark.parametrize("device", ["M3", "MX1"])
def test_a_netlist_without_the_device_fails(tmp_path: Path, device: str) -> None:
    rc, out, _, _ = plant(tmp_path, device=device)
    assert rc == 1 and f"no instance X{device}" in out


def test_a_garbled_gds_fails(tmp_path: Path) -> None:
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"not a gds")
    rc, out, _, _ = plant(tmp_path, gds=bad)
    assert rc == 1 and "not a readable GDS" in out
