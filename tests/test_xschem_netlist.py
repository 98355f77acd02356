"""The netlist that xschem writes from the committed schematic (build/dtdc/dtdc.spice, `make netlists`)
holds the tool's own device list (designs/dtdc/design.toml): the same devices, nets and sizes.
The parser is tested on a short made-up netlist first: a missing device, a swapped net or a wrong
size must fail the comparison."""

from __future__ import annotations

import re
from pathlib import Path

import pytest

from sitlatch import SitlatchError
from sitlatch.design import Design, load

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "dtdc" / "dtdc.spice"


def parse_subckt(text: str, name: str) -> dict[str, tuple[tuple[str, ...], str, float, float, int]]:
    """{device: ((d, g, s, b), model, W, L, nf)} of the subcircuit's X lines (continuations joined)."""
    joined = re.sub(r"\n\+", " ", text)
    body = re.search(rf"^\.subckt\s+{name}\b.*?$(.*?)^\.ends", joined, re.M | re.S | re.I)
    if not body:
        raise SitlatchError(f"no .subckt {name}")
    out = {}
    for line in body[1].splitlines():
        if not line.startswith("X"):
            continue
        parts = line.split()
        params = dict(re.findall(r"(\w+)=('[^']*'|\S+)", line))
        try:
            out[parts[0][1:]] = (tuple(parts[1:5]), parts[5], float(params["W"]), float(params["L"]), int(params["nf"]))
        except (KeyError, ValueError, IndexError) as exc:
            raise SitlatchError(f"unparsed device line: {line} ({exc})") from None
    if not out:
        raise SitlatchError(f".subckt {name} holds no device")
    return out


def compare(design: Design, netlist: dict) -> list[str]:
    misses = []
    want = {d.name: (d.nets(), d.model, d.w, d.l, d.nf) for d in design.devices}
    for name in sorted(set(want) | set(netlist)):
        if name not in netlist:
            misses.append(f"{name}: in the design, not in the netlist")
        elif name not in want:
            misses.append(f"{name}: in the netlist, not in the design")
        elif want[name] != netlist[name]:
            misses.append(f"{name}: design {want[name]} against netlist {netlist[name]}")
    return misses


def test_xschem_netlist_holds_the_design() -> None:
    design = load(ROOT / "designs" / "dtdc" / "design.toml")
    assert compare(design, parse_subckt(NETLIST.read_text(), "dtdc")) == []


SMALL = """* made up
.subckt blk a b vdd vss
XM1 a b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=2 ad='x'
+ ps='y' m=1
XM2 b a vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=1 nf=1
.ends
"""


def small_design(tmp_path: Path, edit: str = "") -> Design:
    text = """[block]
name = "blk"
ports = ["a", "b", "vdd", "vss"]
[[device]]
name = "M1"
flavour = "nfet_01v8"
d = "a"
g = "b"
s = "vss"
b = "vss"
w = 2.0
l = 0.15
nf = 2
[[device]]
name = "M2"
flavour = "pfet_01v8"
d = "b"
g = "a"
s = "vdd"
b = "vdd"
w = 1.0
l = 0.25
nf = 1
"""
    path = tmp_path / "design.toml"
    path.write_text(text.replace(*edit.split("|")) if edit else text)
    return load(path)


def test_compare_passes_on_equal_and_fails_on_each_difference(tmp_path: Path) -> None:
    net = parse_subckt(SMALL, "blk")
    assert compare(small_design(tmp_path), net) == []
    assert compare(small_design(tmp_path, 'w = 2.0|w = 2.2'), net) != []  # a size
    assert compare(small_design(tmp_path, 'd = "a"\ng = "b"|d = "b"\ng = "a"'), net) != []  # swapped nets
    del net["M2"]
    assert compare(small_design(tmp_path), net) == ["M2: in the design, not in the netlist"]


@pytest.mark.parametrize("text, match", [("* nothing\n", "no .subckt blk"),
                                         (".subckt blk a\n.ends\n", "holds no device"),
                                         (".subckt blk a\nXM1 a a a a model W=1 nf=1\n.ends\n", "unparsed")])
def test_parser_fails_on_a_garbled_netlist(text: str, match: str) -> None:
    with pytest.raises(SitlatchError, match=match):
        parse_subckt(text, "blk")
