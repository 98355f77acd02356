"""The dtdc block layout (sitlatch.layout.blocks) read back from its GDS in KLayout: mirror symmetry about
the block's axis, one label per port inside its pin, gate area per flavour against design.toml, cell area
against the specification's limit, the net mirror map of the plan, and what the plan refuses.

Not covered here: no DRC, no LVS, no extraction (`signoff run signoff/dtdc.toml` runs those); nothing
checks that the wires join the right terminals, only that the drawing is what the plan promised.
"""

from __future__ import annotations

import dataclasses
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from sitlatch import SitlatchError, kit
from sitlatch import design as designs
from sitlatch.design import Design
from sitlatch.layout import blocks

ROOT = Path(__file__).resolve().parents[1]
SYMMETRIC = ("diff", "poly", "li1", "met1", "met2", "nwell", "nsdm", "psdm", "lvtn",
             "licon1", "mcon", "via", "via2")
CROSSOVER_BAND_NM = 1200  # met3 jogs, met4 bridges and their via3 stay within this of the axis
IMPLANTS = ("lvtn", "hvtp")  # threshold-adjust layers that tell the 1.8 V flavours apart


@pytest.fixture(scope="module")
def dtdc() -> Design:
    return designs.load(ROOT / "designs" / "dtdc" / "design.toml")


@pytest.fixture(scope="module")
def gds(dtdc: Design, tmp_path_factory: pytest.TempPathFactory) -> db.Layout:
    """The drawn block, read back from outdir/dtdc.gds; the layout is held so its cells stay alive."""
    path = blocks.draw(dtdc, tmp_path_factory.mktemp("dtdc"))
    assert path.name == "dtdc.gds"
    layout = db.Layout()
    layout.read(str(path))
    return layout


def top(layout: db.Layout) -> db.Cell:
    (cell,) = layout.top_cells()
    return cell


def region(layout: db.Layout, name: str) -> db.Region:
    """All shapes of a kit layer under the top cell, flattened and merged."""
    return db.Region(top(layout).begin_shapes_rec(layout.layer(*kit.layer(name)))).merged()


def mirror_xor(layout: db.Layout, name: str) -> db.Region:
    """The layer XOR its image about the block's vertical axis (x -> width - x)."""
    bbox = top(layout).bbox()
    assert bbox.left == 0
    reg = region(layout, name)
    return reg ^ reg.transformed(db.Trans(db.Trans.M90, db.Vector(bbox.right, 0)))


def with_device(design: Design, name: str, **changes: object) -> Design:
    return dataclasses.replace(design, devices=tuple(
        dataclasses.replace(dev, **changes) if dev.name == name else dev for dev in design.devices))


def without_device(design: Design, name: str) -> Design:
    return dataclasses.replace(design, devices=tuple(dev for dev in design.devices if dev.name != name))


@pytest.mark.parametrize("layer", SYMMETRIC)
def test_layer_is_its_own_mirror_image(layer: str, gds: db.Layout) -> None:
    xor = mirror_xor(gds, f"{layer}.drawing")
    assert xor.is_empty(), f"{layer}: {xor.area() * 1e-6:.3f} um2 off mirror, within {xor.bbox()}"


@pytest.mark.parametrize("layer", ("met3", "met4", "via3"))
def test_crossover_layers_differ_only_near_the_axis(layer: str, gds: db.Layout) -> None:
    """A pair's crossing (met3 jog of one net, met4 bridge of the other) is the one asymmetry drawn."""
    axis = top(gds).bbox().center().x
    bbox = top(gds).bbox()
    band = db.Region(db.Box(axis - CROSSOVER_BAND_NM, bbox.bottom, axis + CROSSOVER_BAND_NM, bbox.top))
    off_band = mirror_xor(gds, f"{layer}.drawing") - band
    assert off_band.is_empty(), f"{layer}: off mirror away from the axis within {off_band.bbox()}"


def test_every_port_has_one_label_inside_its_pin(dtdc: Design, gds: db.Layout) -> None:
    cell = top(gds)
    labels: dict[str, list[tuple[str, db.Point]]] = {}
    for metal in ("met1", "met3"):
        for shape in cell.shapes(gds.layer(*kit.layer(f"{metal}.label"))).each():
            text = shape.text
            labels.setdefault(text.string, []).append((metal, db.Point(text.x, text.y)))
    assert set(labels) == set(dtdc.ports), "labels that are no port, or ports without a label"
    for port in dtdc.ports:
        assert len(labels[port]) == 1, f"{port}: {len(labels[port])} labels"
        ((metal, at),) = labels[port]
        pins = region(gds, f"{metal}.pin")
        assert any(pin.inside(at) for pin in pins.each()), f"{port}: label off its {metal} pin"
        assert (pins - region(gds, f"{metal}.drawing")).is_empty(), f"{metal} pin off {metal}"


@pytest.mark.parametrize("flavour", sorted(kit.FLAVOURS))
def test_gate_area_of_each_flavour_is_sum_of_w_times_l(flavour: str, dtdc: Design, gds: db.Layout) -> None:
    """Gate = poly over diff; pfet inside nwell, nfet outside; lvt and hvt by their implant.
    Devices split across the axis keep their total; absent flavours must measure zero."""
    fl = kit.flavour(flavour)
    gate = region(gds, "poly.drawing") & region(gds, "diff.drawing")
    well = region(gds, "nwell.drawing")
    gate = gate & well if fl.is_p else gate - well
    for implant in IMPLANTS:
        vt = region(gds, f"{implant}.drawing")
        gate = gate & vt if fl.implant == implant else gate - vt
    wanted_um2 = sum(dev.w * dev.l for dev in dtdc.devices if dev.flavour == flavour)
    assert abs(gate.area() * 1e-6 - wanted_um2) < 1e-6


def test_cell_area_is_under_the_specification(gds: db.Layout) -> None:
    limits = tomllib.loads((ROOT / "signoff" / "dtdc.limits.toml").read_text())
    (area,) = [row for row in limits["spec"] if row["name"] == "area"]
    area_um2 = top(gds).dbbox().area()
    assert area_um2 < area["max"], f"{area_um2:.0f} um2 over the {area['max']} um2 limit"


def test_plan_mirror_map(dtdc: Design) -> None:
    _, mirror = blocks.plan(dtdc)
    for a, b in (("fn", "fp"), ("outn", "outp"), ("xn", "xp"), ("inn", "inp")):
        assert (mirror[a], mirror[b]) == (b, a)
    for net in ("clk", "clkb", "tail", "ltail", "vdd", "vss"):
        assert mirror[net] == net


def test_plan_pairs_are_equal_and_halves_keep_the_width(dtdc: Design) -> None:
    rows, _ = blocks.plan(dtdc)
    for pairs in rows.values():
        for left, right in pairs:
            assert (left.flavour, left.w, left.l, left.nf) == (right.flavour, right.w, right.l, right.nf)
            if left.name.endswith("_a"):  # a split device: two halves of the design's device
                whole = dtdc.device(left.name[:-2])
                assert left.w + right.w == pytest.approx(whole.w) and right.name == f"{whole.name}_b"


@pytest.mark.parametrize(
    "alter, match",
    [
        (lambda d: with_device(d, "M2", w=6.0), "mirror pair M1:M2 differs"),
        (lambda d: without_device(d, "MS2"), "placement names MS2"),
        (lambda d: with_device(d, "M1", b="tail"), "M1 body on 'tail'"),
        (lambda d: with_device(d, "MC1", b="vss"), "MC1 body on 'vss'"),
        (lambda d: with_device(d, "MIN", w=0.6), "MIN: half of w = 0.6 um is under the nfet_01v8 minimum"),
        (lambda d: with_device(d, "MT1", nf=3, w=6.0), "MT1: 3 fingers do not split"),
        (lambda d: with_device(d, "MRN1", flavour="pfet_01v8", b="vdd"), "MRN1 .* in the nMOS row"),
    ],
    ids=["unequal_pair", "missing_device", "nmos_body", "pmos_body", "half_under_min_w", "odd_fingers",
         "wrong_row"],
)
def test_plan_refuses(alter, match: str, dtdc: Design) -> None:
    with pytest.raises(SitlatchError, match=match):
        blocks.plan(alter(dtdc))


def test_draw_refuses_what_plan_refuses(dtdc: Design, tmp_path: Path) -> None:
    with pytest.raises(SitlatchError, match="differs in flavour or size"):
        blocks.draw(with_device(dtdc, "M2", l=0.6), tmp_path)
    assert not (tmp_path / "dtdc.gds").exists()
    # MIN at 1.005 um is on grid, its half (0.5025 um) is not: refused by name, not snapped
    with pytest.raises(SitlatchError, match="MIN: half of w = 1.005 um, 0.5025 um a finger, is off the 5 nm grid"):
        blocks.plan(with_device(dtdc, "MIN", w=1.005))
