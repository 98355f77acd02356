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
from sitlatch.design import Design, Device
from sitlatch.layout import blocks

ROOT = Path(__file__).resolve().parents[1]
FIRST_CUT = ROOT / "tests" / "cases" / "dtdc_first_cut" / "design.toml"  # the NMOS-input first cut
SYMMETRIC = ("diff", "poly", "li1", "met1", "met2", "nwell", "nsdm", "psdm", "lvtn",
             "licon1", "mcon", "via", "via2")
CROSSOVER_BAND_NM = 1200  # met3 jogs, met4 bridges and their via3 stay within this of the axis
IMPLANTS = ("lvtn", "hvtp")  # threshold-adjust layers that tell the 1.8 V flavours apart


@pytest.fixture(scope="module")
def dtdc() -> Design:
    return designs.load(FIRST_CUT)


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


# ---- the complementary input (sitlatch.size TOPOLOGY) and the dense placement

# Points of the sizer's box (sitlatch.size.VARS order): n pair W, L; p pair W, L; tail W; tailp W; helper W;
# latch input W, um. "mid" is the hand-picked point of build/c_design_mid.toml (both pairs 8/0.5 um);
# "large" the sizer's choice of build/c_design_large.toml (`sitlatch size dtdc ... --maxiter 10 --popsize 6`,
# 2026-12-24 23:17 UTC); "box_low" and "box_high" the corners of the sizer's box.
COMPLEMENTARY = {
    "mid": (8.0, 0.5, 8.0, 0.5, 2.0, 2.0, 1.0, 2.0),
    "large": (14.818, 0.449, 15.651, 0.714, 1.044, 1.214, 2.641, 2.543),
    "box_low": (2.0, 0.35, 2.0, 0.35, 1.0, 1.0, 0.5, 1.0),
    "box_high": (24.0, 1.0, 24.0, 1.0, 8.0, 8.0, 4.0, 4.0),
}
FIRST_CUT_AREA_UM2 = 659.1  # the first cut as drawn before the dense placement: 34.60 x 19.05 um
METALS = ("met1", "met2", "met3", "met4")


def complementary(point: str) -> Design:
    from sitlatch import size  # numpy and scipy, only for these tests

    return size.design_from(COMPLEMENTARY[point])


@pytest.fixture(scope="module", params=["first cut", *COMPLEMENTARY])
def drawn(request: pytest.FixtureRequest, tmp_path_factory: pytest.TempPathFactory) -> tuple[Design, db.Layout]:
    """A design and its drawing read back: the first cut and the complementary input at each point."""
    d = designs.load(FIRST_CUT) if request.param == "first cut" \
        else complementary(request.param)
    layout = db.Layout()
    layout.read(str(blocks.draw(d, tmp_path_factory.mktemp("drawn"), quiet=True)))
    return d, layout


def test_complementary_plan_uses_its_own_placement() -> None:
    rows, mirror = blocks.plan(complementary("mid"))
    placed = {dev.name for pairs in rows.values() for pair in pairs for dev in pair}
    assert {"M1p", "M2p", "MT1p_a", "MT1p_b", "MR1p", "MR2p", "MH1", "MH2"} <= placed
    for a, b in (("fn", "fp"), ("outn", "outp"), ("xn", "xp"), ("inn", "inp"), ("gn", "gp")):
        assert (mirror[a], mirror[b]) == (b, a)
    for net in ("clk", "clkb", "tail", "tailp", "ltail"):
        assert mirror[net] == net


@pytest.mark.parametrize("layer", SYMMETRIC)
def test_every_drawing_is_its_own_mirror_image(layer: str, drawn: tuple[Design, db.Layout]) -> None:
    _, layout = drawn
    xor = mirror_xor(layout, f"{layer}.drawing")
    assert xor.is_empty(), f"{layer}: {xor.area() * 1e-6:.3f} um2 off mirror, within {xor.bbox()}"


@pytest.mark.parametrize("layer", ("met3", "met4", "via3"))
def test_every_drawing_differs_only_at_the_crossovers(layer: str, drawn: tuple[Design, db.Layout]) -> None:
    _, layout = drawn
    bbox = top(layout).bbox()
    axis = bbox.center().x
    band = db.Region(db.Box(axis - CROSSOVER_BAND_NM, bbox.bottom, axis + CROSSOVER_BAND_NM, bbox.top))
    off_band = mirror_xor(layout, f"{layer}.drawing") - band
    assert off_band.is_empty(), f"{layer}: off mirror away from the axis within {off_band.bbox()}"


def test_every_drawing_labels_each_port_once_on_its_pin(drawn: tuple[Design, db.Layout]) -> None:
    d, layout = drawn
    labels: dict[str, list[tuple[str, db.Point]]] = {}
    for metal in ("met1", "met3"):
        for shape in top(layout).shapes(layout.layer(*kit.layer(f"{metal}.label"))).each():
            labels.setdefault(shape.text.string, []).append((metal, db.Point(shape.text.x, shape.text.y)))
    assert set(labels) == set(d.ports)
    bbox = top(layout).bbox()
    for port in d.ports:
        ((metal, at),) = labels[port]
        pins = region(layout, f"{metal}.pin")
        assert any(pin.inside(at) for pin in pins.each()), f"{port}: label off its {metal} pin"
        if metal == "met3":  # signal ports at the edges: a pair's left net on the left, right net on the right
            pin = next(p.bbox() for p in pins.each() if p.inside(at))
            assert pin.left == bbox.left or pin.right == bbox.right, f"{port}: pin not at an edge"
    assert labels["inn"][0][1].x < bbox.center().x < labels["inp"][0][1].x
    assert labels["outn"][0][1].x < bbox.center().x < labels["outp"][0][1].x


@pytest.mark.parametrize("flavour", sorted(kit.FLAVOURS))
def test_every_drawing_keeps_the_gate_area_of_each_flavour(flavour: str, drawn: tuple[Design, db.Layout]) -> None:
    d, layout = drawn
    fl = kit.flavour(flavour)
    gate = region(layout, "poly.drawing") & region(layout, "diff.drawing")
    well = region(layout, "nwell.drawing")
    gate = gate & well if fl.is_p else gate - well
    for implant in IMPLANTS:
        vt = region(layout, f"{implant}.drawing")
        gate = gate & vt if fl.implant == implant else gate - vt
    assert abs(gate.area() * 1e-6 - sum(dev.w * dev.l for dev in d.devices if dev.flavour == flavour)) < 1e-6


@pytest.mark.parametrize("metal", METALS)
def test_every_drawing_keeps_metal_width_and_space(metal: str, drawn: tuple[Design, db.Layout]) -> None:
    """A quick guard in KLayout with sitlatch.kit's rules; the sign-off is the kit's DRC (signoff drc)."""
    _, layout = drawn
    reg = region(layout, f"{metal}.drawing")
    width, space = (round(kit.rule(f"{metal}.{r}") * 1000) for r in ("width", "space"))
    assert reg.width_check(width).is_empty(), f"{metal} under {width} nm wide"
    errors = reg.space_check(space)
    assert errors.is_empty(), f"{metal}: {errors.count()} places under {space} nm, first within {errors.bbox()}"


@pytest.mark.parametrize("point", ["mid", "large"])
def test_complementary_area_is_under_the_specification(point: str, tmp_path: Path) -> None:
    limits = tomllib.loads((ROOT / "signoff" / "dtdc.limits.toml").read_text())
    (area,) = [row for row in limits["spec"] if row["name"] == "area"]
    area_um2 = blocks.area_um2(complementary(point), tmp_path)
    assert area_um2 < area["max"], f"{point}: {area_um2:.0f} um2 over the {area['max']} um2 limit"


def test_first_cut_area_does_not_grow(gds: db.Layout) -> None:
    assert top(gds).dbbox().area() <= FIRST_CUT_AREA_UM2


def test_local_nets_are_the_rows_own_and_take_no_track(dtdc: Design) -> None:
    """tail, xn/xp (NMOS row) and ltail, tailp (PMOS row) run on met1 lines; ports, and nets that reach both
    rows or cross the axis, keep their tracks."""
    for d, wanted in ((dtdc, {"tail": "n", "xn": "n", "xp": "n", "ltail": "p"}),
                      (complementary("mid"), {"tail": "n", "xn": "n", "xp": "n", "ltail": "p", "tailp": "p"})):
        rows, mirror = blocks.plan(d)
        local = blocks._local_nets(d, rows, mirror)
        assert local == wanted
        on_tracks = {net for e in blocks._tracks(rows, mirror, local) for net in e[1:] if net not in "12"}
        assert not on_tracks & set(local)
        assert {"fn", "fp", "outn", "outp", "inn", "inp", "clk", "clkb"} <= on_tracks


def test_channel_has_one_met3_row_per_planned_track(drawn: tuple[Design, db.Layout]) -> None:
    """Every track row of the plan is drawn, and no other: the met3 shapes one track high, by height."""
    d, layout = drawn
    rows, mirror = blocks.plan(d)
    entries = blocks._tracks(rows, mirror, blocks._local_nets(d, rows, mirror))
    planned = sum(int(e[3]) if e[0] == "pair" else 1 for e in entries)
    ys = {(p.bbox().bottom, p.bbox().top) for p in region(layout, "met3.drawing").each()
          if p.bbox().height() == blocks.TRACK_H}
    assert len(ys) == planned


@pytest.mark.parametrize("point", ["first cut", *COMPLEMENTARY])
def test_arranged_columns_keep_their_pitch(point: str) -> None:
    """Each row's left half as arranged: slots at least as wide as their device, apart by the buses' met1
    space; every column on its slot's bus with room for its via; neighbouring columns (across slots too) at
    the pitch their kinds need; the axis clear of the innermost slot's image."""
    d = designs.load(FIRST_CUT) if point == "first cut" else complementary(point)
    rows, mirror = blocks.plan(d)
    local = blocks._local_nets(d, rows, mirror)
    crossing = {n for e in blocks._tracks(rows, mirror, local) if e[0] == "pair" and e[3] == "2" for n in e[1:3]}
    layout = db.Layout()
    layout.dbu = 0.001
    for kind, pairs in rows.items():
        mos = [devices_mos(layout, left, kind) for left, _ in pairs]
        slots, axis = blocks._arrange(pairs, mos, kind, local, crossing)
        cols: list[tuple[int, str]] = []
        prev_right = None
        for (x, fit), m in zip(slots, mos):
            assert fit.width >= round(m.bbox.width() * 1000)
            if prev_right is not None:
                assert x - prev_right >= blocks.SLOT_GAP
            prev_right = x + fit.width
            for c, k in zip(fit.columns, fit.kinds):
                assert blocks.COL_MARGIN <= c <= fit.width - blocks.COL_MARGIN
                cols.append((x + c, k))
        for (x1, k1), (x2, k2) in zip(cols, cols[1:]):
            assert x2 - x1 >= blocks.PITCH[k1, k2], f"{kind} row: columns at {x1} and {x2} nm"
        assert 2 * (axis - prev_right) >= blocks.SLOT_GAP


def devices_mos(layout: db.Layout, dev: Device, kind: str):
    from sitlatch.layout import devices

    return devices.mos(layout, dev.flavour, dev.w, dev.l, dev.nf, gate_side="top" if kind == "p" else "bottom")


def test_no_psdm_near_a_pmos_poly_contact(drawn: tuple[Design, db.Layout]) -> None:
    """licon.9 (sitlatch.kit licon.psdm_space): the joined psdm of the PMOS row stays as clear of every poly
    contact (licon under npc, in the nwell) as each device's own; the kit's decks do not check it."""
    _, layout = drawn
    poly_contacts = region(layout, "licon1.drawing") & region(layout, "npc.drawing") & region(layout, "nwell.drawing")
    assert not poly_contacts.is_empty()
    psdm = region(layout, "psdm.drawing")
    space = round(kit.rule("licon.psdm_space") * 1000)
    assert (poly_contacts & psdm).is_empty()
    assert poly_contacts.separation_check(psdm, space).is_empty()
