"""The layout primitives measured in KLayout: gate area and fingers, wells and implants, nets on met1,
the grid, and what the generators refuse. No simulator, no DRC deck: signoff/prims.toml runs those."""

from __future__ import annotations

import re
from pathlib import Path

import klayout.db as db
import pytest

from sitlatch import SitlatchError, kit
from sitlatch.layout import devices, prims

ROOT = Path(__file__).resolve().parents[1]


def new_layout() -> db.Layout:
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


@pytest.fixture
def layout() -> db.Layout:
    """Held for the whole test: a cell dies with its layout."""
    return new_layout()


def region(cell: db.Cell, name: str) -> db.Region:
    layout = cell.layout()
    return db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer(name)))).merged()


def gates(dev: devices.Mos) -> db.Region:
    return region(dev.cell, "poly.drawing") & region(dev.cell, "diff.drawing")


def um2(reg: db.Region) -> float:
    return reg.area() * 1e-6


@pytest.mark.parametrize(
    "flavour, w, l, nf",
    [("nfet_01v8", 4.0, 0.15, 4), ("nfet_01v8_lvt", 8.0, 0.5, 2), ("pfet_01v8", 4.0, 0.25, 2), ("pfet_01v8_hvt", 3.0, 0.5, 6)],
)
def test_gate_area_is_w_times_l_and_fingers_are_nf(flavour: str, w: float, l: float, nf: int, layout: db.Layout) -> None:
    dev = devices.mos(layout, flavour, w, l, nf)
    gate = gates(dev)
    assert um2(gate) == pytest.approx(w * l, rel=1e-9)
    assert gate.count() == nf
    for polygon in gate.each():
        box = polygon.bbox()
        assert (box.width(), box.height()) == (round(l * 1000), round(w / nf * 1000))


@pytest.mark.parametrize("flavour", ["pfet_01v8", "pfet_01v8_lvt", "pfet_01v8_hvt"])
def test_pfet_nwell_encloses_its_diffusion(flavour: str, layout: db.Layout) -> None:
    dev = devices.mos(layout, flavour, 2.0, 0.35, 2)
    enclosure = round(kit.rule("nwell.pdiff_enc") * 1000)
    diff, nwell = region(dev.cell, "diff.drawing"), region(dev.cell, "nwell.drawing")
    assert not diff.is_empty()
    assert (diff.sized(enclosure) - nwell).is_empty()
    assert dev.well is not None and dev.well.contains(dev.diff.p1) and dev.well.contains(dev.diff.p2)
    assert (diff - region(dev.cell, "psdm.drawing")).is_empty()
    assert region(dev.cell, "nsdm.drawing").is_empty()


def test_nfet_has_no_nwell_and_sits_in_nsdm(layout: db.Layout) -> None:
    dev = devices.mos(layout, "nfet_01v8", 1.0, 0.15, 1)
    assert region(dev.cell, "nwell.drawing").is_empty()
    assert dev.well is None
    assert (region(dev.cell, "diff.drawing") - region(dev.cell, "nsdm.drawing")).is_empty()


@pytest.mark.parametrize("flavour, implant", [("nfet_01v8_lvt", "lvtn"), ("pfet_01v8_lvt", "lvtn"), ("pfet_01v8_hvt", "hvtp")])
def test_threshold_implant_covers_the_gates(flavour: str, implant: str, layout: db.Layout) -> None:
    dev = devices.mos(layout, flavour, 2.0, 0.5, 2)
    enclosure = round(kit.rule(f"{implant}.gate_enc") * 1000)
    assert (gates(dev).sized(enclosure) - region(dev.cell, f"{implant}.drawing")).is_empty()


def test_standard_vt_draws_no_threshold_implant(layout: db.Layout) -> None:
    dev = devices.mos(layout, "nfet_01v8", 2.0, 0.15, 2)
    assert region(dev.cell, "lvtn.drawing").is_empty() and region(dev.cell, "hvtp.drawing").is_empty()


@pytest.mark.parametrize("gate_side", devices.GATE_SIDES)
@pytest.mark.parametrize("nf", [1, 2, 3, 4])
def test_terminals_are_three_separate_met1_nets(nf: int, gate_side: str, layout: db.Layout) -> None:
    dev = devices.mos(layout, "nfet_01v8", 0.5 * nf, 0.15, nf, gate_side=gate_side)
    met1 = region(dev.cell, "met1.drawing")
    assert met1.count() == 3  # d, s and g, each one piece
    assert all(polygon.area() * 1e-6 >= kit.rule("met1.area") for polygon in met1.each())
    for terminal in ("d", "g", "s"):
        boxes = db.Region([db.Box.from_dbox(b.transformed(db.DCplxTrans(1000))) for b in dev.terminals[terminal]])
        assert (boxes - met1).is_empty(), f"{terminal} lands off met1"
        assert met1.interacting(boxes).count() == 1, f"{terminal} is not one net"
    assert len(dev.terminals["d"]) == 1 + (nf + 1) // 2  # bus and drain strips
    assert len(dev.terminals["s"]) == 1 + nf // 2 + 1
    gate_bar, diff = dev.pin("g"), dev.diff
    assert (gate_bar.top < diff.bottom) if gate_side == "bottom" else (gate_bar.bottom > diff.top)
    assert dev.bbox.contains(gate_bar.p1) and dev.bbox.contains(dev.pin("d").p2)


def test_every_strip_is_contacted(layout: db.Layout) -> None:
    dev = devices.mos(layout, "nfet_01v8", 3.0, 0.15, 3)
    licon = region(dev.cell, "licon1.drawing")
    strips = region(dev.cell, "diff.drawing") - region(dev.cell, "poly.drawing")
    assert strips.count() == 4
    for strip in strips.each():
        assert not (db.Region(strip) & licon).is_empty()
    poly_licon = licon & region(dev.cell, "poly.drawing")
    assert not poly_licon.is_empty() and (poly_licon - region(dev.cell, "npc.drawing")).is_empty()


def test_everything_is_on_the_5nm_grid() -> None:
    layout = new_layout()
    cells = [
        devices.mos(layout, "pfet_01v8_lvt", 1.37, 0.355, 1, gate_side="top").cell,
        devices.tap(layout, "n", 0.29, 0.995).cell,
        devices.guard_ring(layout, "p", db.DBox(0, 0, 2.005, 1.5)).cell,
        devices.via_stack(layout, "li", "met3", 0.605, 0.5).cell,
    ]
    for cell in cells:
        for index in layout.layer_indexes():
            for shape in cell.shapes(index).each():
                for point in shape.polygon.each_point_hull():
                    assert point.x % 5 == 0 and point.y % 5 == 0, f"{cell.name}: {point} off grid"


@pytest.mark.parametrize(
    "flavour, w, l, nf, why",
    [
        ("nfet_01v8", 1.0, 0.1505, 1, "grid"),  # l off the 5 nm grid: refused, not snapped
        ("nfet_01v8", 1.002, 0.15, 1, "grid"),  # w off the grid
        ("nfet_01v8", 1.0, 0.15, 3, "grid"),  # a finger of 0.3333 um
        ("nfet_01v8", 0.8, 0.15, 2, "minimum"),  # a finger of 0.4 um under 0.42
        ("nfet_01v8", 0.4, 0.15, 1, "minimum"),
        ("pfet_01v8_lvt", 1.0, 0.15, 1, "minimum"),  # lvt pfet L under 0.35
        ("nfet_3v3", 1.0, 0.5, 1, "flavour"),
        ("nfet_01v8", 1.0, 0.15, 0, "fingers"),
    ],
)
def test_refusals(flavour: str, w: float, l: float, nf: int, why: str) -> None:
    layout = new_layout()
    with pytest.raises(SitlatchError, match={"grid": "off the 5 nm grid", "minimum": "under the minimum",
                                              "flavour": "not a 1.8 V MOS flavour", "fingers": "fingers"}[why]):
        devices.mos(layout, flavour, w, l, nf)
    assert layout.cells() == 0  # nothing half drawn


def test_other_refusals() -> None:
    layout = new_layout()
    with pytest.raises(SitlatchError, match="gate_side"):
        devices.mos(layout, "nfet_01v8", 1.0, 0.15, 1, gate_side="left")
    with pytest.raises(SitlatchError, match="tap kind"):
        devices.tap(layout, "x", 0.29, 0.41)
    with pytest.raises(SitlatchError, match="too small"):
        devices.tap(layout, "p", 0.25, 0.41)
    with pytest.raises(SitlatchError, match="off the 5 nm grid"):
        devices.guard_ring(layout, "p", db.DBox(0, 0, 1.0015, 1.0))
    with pytest.raises(SitlatchError, match="too small"):
        devices.guard_ring(layout, "n", db.DBox(0, 0, 0.6, 1.0))
    with pytest.raises(SitlatchError, match="met3 minimum"):
        devices.via_stack(layout, "li", "met3", 0.45, 0.45)
    with pytest.raises(SitlatchError, match="from a lower"):
        devices.via_stack(layout, "met2", "met1", 1.0, 1.0)
    devices.mos(layout, "nfet_01v8", 1.0, 0.15, 1, name="m1")
    with pytest.raises(SitlatchError, match="already"):
        devices.mos(layout, "nfet_01v8", 1.0, 0.15, 1, name="m1")


@pytest.mark.parametrize("kind, implant", [("p", "psdm"), ("n", "nsdm")])
def test_tap_is_contacted_and_implanted(kind: str, implant: str, layout: db.Layout) -> None:
    body = devices.tap(layout, kind, 0.29, 1.0)
    tap = region(body.cell, "tap.drawing")
    assert um2(tap) == pytest.approx(0.29)
    assert (tap - region(body.cell, f"{implant}.drawing")).is_empty()
    assert region(body.cell, "licon1.drawing").count() == 2 and region(body.cell, "mcon.drawing").count() == 2
    well = region(body.cell, "nwell.drawing")
    assert (kind == "n") == (not well.is_empty())
    if kind == "n":
        assert (tap.sized(round(kit.rule("nwell.tap_enc") * 1000)) - well).is_empty()


@pytest.mark.parametrize("kind", devices.TAP_KINDS)
def test_guard_ring_is_closed_and_contacted_all_round(kind: str, layout: db.Layout) -> None:
    inner = db.DBox(0, 0, 3.0, 2.0)
    ring = devices.guard_ring(layout, kind, inner, 0.29)
    tap = region(ring.cell, "tap.drawing")
    assert tap.count() == 1 and len(list(list(tap.each())[0].each_point_hole(0))) == 4  # one closed ring
    assert tap.holes().area() == 3000 * 2000
    licon, met1 = region(ring.cell, "licon1.drawing"), region(ring.cell, "met1.drawing")
    for side in ring.terminals["b"]:
        box = db.Region(db.Box.from_dbox(side.transformed(db.DCplxTrans(1000))))
        assert not (box & licon).is_empty() and (box - met1).is_empty()
    if kind == "n":
        assert (db.Region(db.Box(0, 0, 3000, 2000)) - region(ring.cell, "nwell.drawing")).is_empty()


def test_via_stack_joins_li_to_met3(layout: db.Layout) -> None:
    stack = devices.via_stack(layout, "li", "met3", 0.6, 0.6)
    assert set(stack.terminals) == {"li", "met1", "met2", "met3"}
    for cut in ("mcon.drawing", "via.drawing", "via2.drawing"):
        assert region(stack.cell, cut).count() >= 1
    assert region(stack.cell, "via2.drawing").count() == 1 and region(stack.cell, "via.drawing").count() == 1
    short = devices.via_stack(layout, "met1", "met2", 0.32, 0.32)
    assert set(short.terminals) == {"met1", "met2"} and region(short.cell, "mcon.drawing").is_empty()


def test_test_cells_have_labels_spice_and_signoff_rows(tmp_path: Path) -> None:
    written = prims.write_all(tmp_path)
    config = (ROOT / "signoff" / "prims.toml").read_text()
    listed = set(re.findall(r'^\s*"([a-z0-9_]+)",?\s*$', config, re.M))
    names = {path.stem for path in written}
    assert listed == names
    for path in written:
        spice = (ROOT / "tests" / "cases" / "prims" / f"{path.stem}.spice").read_text()
        assert re.search(rf"^\.subckt {path.stem} d g s b$", spice, re.M)
        layout = db.Layout()
        layout.read(str(path))
        (top,) = layout.top_cells()
        assert top.name == path.stem
        labels = {shape.text.string for shape in top.shapes(layout.layer(*kit.layer("met1.label"))).each()}
        assert labels == {"d", "g", "s", "b"}
        pins = db.Region(top.shapes(layout.layer(*kit.layer("met1.pin"))))
        assert pins.count() == 4 and (pins - region(top, "met1.drawing")).is_empty()
        model, w, l, nf = re.search(r"^XM1 d g s b (\S+) L=(\S+) W=(\S+) nf=(\d+)$", spice, re.M).group(1, 3, 2, 4)
        gate = region(top, "poly.drawing") & region(top, "diff.drawing")
        assert um2(gate) == pytest.approx(float(w) * float(l)) and gate.count() == int(nf)
