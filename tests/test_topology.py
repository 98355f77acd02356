from __future__ import annotations

import dataclasses
import importlib.util
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from sitlatch import SitlatchError, kit, size, topologies
from sitlatch.design import Design, load
from sitlatch.layout import blocks
from sitlatch.topologies import Part, Topology, Variable
from sitlatch.topologies import dtdc as eq

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "topology"
FIRST_CUT = ROOT / "tests" / "cases" / "dtdc_first_cut" / "design.toml"
DESIGN = ROOT / "designs" / "dtdc" / "design.toml"


def made_up() -> Topology:
    """The made-up block of tests/cases/topology/clocked_pair.py, imported from its file."""
    name = "clocked_pair_case"
    if name not in sys.modules:
        spec = importlib.util.spec_from_file_location(name, CASES / "clocked_pair.py")
        assert spec is not None and spec.loader is not None
        module = importlib.util.module_from_spec(spec)
        sys.modules[name] = module
        spec.loader.exec_module(module)
    return sys.modules[name].TOPOLOGY


# the topology's own checks

def tiny(**changes: object) -> Topology:
    base = dict(
        name="tiny", title="tiny", origin="test", ports=("a", "vdd", "vss"),
        devices=(Part("MN", "nfet_01v8", "a", "a", "vss", ""), Part("MP", "pfet_01v8", "a", "a", "vdd", "")),
        groups={"pair": ("MN", "MP")}, fixed={"MP": (1.0, 0.15)},
        variables=(Variable("w", ("MN",), "w", 1.0, 2.0),), lengths={"MN": 0.15}, split=(),
        rows={"n": ("MN/2",), "p": ("MP/2",)},
    )
    return Topology(**{**base, **changes})


def test_a_well_formed_topology_is_taken() -> None:
    t = tiny()
    assert t.names == ("MN", "MP") and t.nets == ("a",)
    assert tiny(variables=(Variable("w", ("MN",), "w", 1.0, 1.0),)).variables[0].hi == 1.0  # one point is a range


@pytest.mark.parametrize("changes, match", [
    ({"devices": ()}, "no devices"),
    ({"devices": (Part("MN", "nfet_01v8", "a", "a", "vss", ""),) * 2}, "MN named twice"),
    ({"groups": {"pair": ("MN", "MX")}}, "MX not among its devices"),
    ({"split": ("MX",)}, "MX not among its devices"),
    ({"variables": (Variable("w", ("MN",), "w", 2.0, 1.99),)}, "between 2.0 and 1.99"),
    ({"variables": (Variable("w", ("MN",), "w", 0.0, 1.0),)}, "between 0.0 and 1.0"),
    ({"variables": (Variable("w", ("MN",), "nf", 1.0, 2.0),)}, "sets 'nf'"),
    ({"variables": (Variable("l", ("MN",), "l", 0.15, 0.5),)}, "no width for MN"),
    ({"rows": {"n": ("MN/2",)}}, "not n and p"),
], ids=["empty", "twice", "group", "split", "bounds_crossed", "bound_zero", "field", "unsized", "rows"])
def test_a_garbled_topology_fails(changes: dict, match: str) -> None:
    with pytest.raises(SitlatchError, match=match):
        tiny(**changes)


@pytest.mark.parametrize("topology", [eq.TOPOLOGY, eq.FIRST_CUT], ids=["complementary", "first_cut"])
def test_the_rows_place_every_device_once(topology: Topology) -> None:
    placed = [name for row in topology.rows.values() for entry in row
              for name in entry.removesuffix("/2").replace("|", ":").split(":")]
    assert sorted(placed) == sorted(topology.names)


def test_the_first_cut_is_the_complementary_input_less_its_pmos_path() -> None:
    path = {n for group in eq.P_PATH for n in eq.TOPOLOGY.groups[group]}
    assert set(eq.FIRST_CUT.names) == set(eq.TOPOLOGY.names) - path
    assert not path & {n for v in eq.FIRST_CUT.variables for n in v.devices}
    assert eq.has_p_path(load(DESIGN)) and not eq.has_p_path(load(FIRST_CUT))


# a design's topology

@pytest.mark.parametrize("order", [1, -1], ids=["as_listed", "reversed"])
def test_a_design_finds_the_smallest_topology_that_holds_it(monkeypatch: pytest.MonkeyPatch, order: int) -> None:
    monkeypatch.setattr(topologies, "known", lambda: (eq.TOPOLOGY, eq.FIRST_CUT)[::order])
    assert topologies.of(load(DESIGN)) is eq.TOPOLOGY
    first = load(FIRST_CUT)
    assert topologies.of(first) is eq.FIRST_CUT
    fewer = dataclasses.replace(first, devices=first.devices[1:])
    assert topologies.of(fewer) is eq.FIRST_CUT


def test_a_design_no_topology_holds_fails() -> None:
    first = load(FIRST_CUT)
    stranger = dataclasses.replace(first.devices[0], name="MX9")
    with pytest.raises(SitlatchError, match="no topology of block 'dtdc'"):
        topologies.of(dataclasses.replace(first, devices=first.devices + (stranger,)))
    with pytest.raises(SitlatchError, match="no topology of block 'other'"):
        topologies.of(dataclasses.replace(first, name="other"))


def test_a_design_keeps_the_topology_it_was_sized_for() -> None:
    d = size.design_from([2.0, 1.0], topology=made_up())
    assert topologies.of(d) is made_up()
    assert topologies.of(load(DESIGN)) is eq.TOPOLOGY and topologies.blocks() == {"dtdc": eq.TOPOLOGY}


# a second topology, sized and drawn by the generic code

def test_a_made_up_topology_is_sized_and_drawn(tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    topology = made_up()
    out = tmp_path / "design.toml"
    rc = size.main(["cpair", "--limits", str(CASES / "clocked_pair.limits.toml"), "--out", str(out),
                    "--maxiter", "2", "--popsize", "3", "--polish", "0", "--jobs", "1"], topology=topology)
    assert rc == 0, capsys.readouterr().err

    written = tomllib.loads(out.read_text())
    assert written["block"]["name"] == "cpair"
    assert written["predicted"]["delay"]["value"] <= 0.8 * 200.0
    assert written["predicted"]["area"]["value"] <= 150.0
    d = dataclasses.replace(load(out), topology=topology)
    assert [dev.name for dev in d.devices] == list(topology.names)

    layout = db.Layout()
    layout.read(str(blocks.draw(d, tmp_path / "gds", quiet=True)))
    (top,) = layout.top_cells()
    assert top.name == "cpair"
    assert top.dbbox().area() == pytest.approx(written["predicted"]["area"]["value"], rel=1e-3)
    labels = {shape.text.string for metal in ("met1", "met3")
              for shape in top.shapes(layout.layer(*kit.layer(f"{metal}.label"))).each()}
    assert labels == set(topology.ports)
    gate = (db.Region(top.begin_shapes_rec(layout.layer(*kit.layer("poly.drawing"))))
            & db.Region(top.begin_shapes_rec(layout.layer(*kit.layer("diff.drawing")))))
    pair = d.device("M1")
    dummies = 2 * pair.w / pair.nf * pair.l
    assert gate.area() * 1e-6 == pytest.approx(sum(dev.w * dev.l for dev in d.devices) + dummies, abs=1e-6)


def test_a_made_up_specification_without_its_row_fails(tmp_path: Path) -> None:
    path = tmp_path / "limits.toml"
    path.write_text((CASES / "clocked_pair.limits.toml").read_text().replace('name = "delay"', 'name = "speed"'))
    with pytest.raises(SitlatchError, match="no row 'delay'"):
        size.read_spec(path, made_up())


def test_a_design_of_an_unknown_block_is_not_drawn(tmp_path: Path) -> None:
    d: Design = size.design_from([2.0, 1.0], topology=made_up())
    with pytest.raises(SitlatchError, match="no topology of block 'cpair'"):
        blocks.draw(dataclasses.replace(d, topology=None), tmp_path)
