"""No DRC, LVS or extraction here (the sign-off runs those), and nothing checks that the wires join the
right terminals, only that the drawing is what the placement plan promised."""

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
DEVICE_LAYERS = ("diff", "poly_gate", "nwell", "nsdm", "psdm", "lvtn", "tap")  # mirror images everywhere
MATCHED_MARGIN_NM = 300  # a matched group's columns' stacks and vias stand up to this past its cell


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
    if name == "poly_gate.drawing":
        reg = region(layout, "poly.drawing") & region(layout, "diff.drawing")
    else:
        reg = region(layout, name)
    return reg ^ reg.transformed(db.Trans(db.Trans.M90, db.Vector(bbox.right, 0)))


def matched_zone(layout: db.Layout, d: Design) -> db.Region:
    """Where the matched groups stand: their cells, and the ends of their columns next to them."""
    names = {f"{d.name}_{entry.replace('|', '_')}" for entry in blocks.matched_entries(d).values()}
    boxes = [inst.bbox().enlarged(MATCHED_MARGIN_NM, MATCHED_MARGIN_NM) for inst in top(layout).each_inst()
             if inst.cell.name in names]
    assert len(boxes) == len(names), "a matched group's cell is missing"
    return db.Region(boxes)


def dummy_area_um2(d: Design, flavour: str) -> float:
    """The two dummy fingers of each matched pair of this flavour."""
    rows, _ = blocks.plan(d)
    total = 0.0
    for kind, entry in blocks.matched_entries(d).items():
        a, _ = rows[kind][-1]
        if a.flavour == flavour:
            total += 2 * a.w / a.nf * a.l
    return total


def gate_area_um2(layout: db.Layout, flavour: str) -> float:
    """Gate = poly over diff; pfet inside nwell, nfet outside; lvt and hvt by their implant."""
    fl = kit.flavour(flavour)
    gate = region(layout, "poly.drawing") & region(layout, "diff.drawing")
    well = region(layout, "nwell.drawing")
    gate = gate & well if fl.is_p else gate - well
    for implant in IMPLANTS:
        vt = region(layout, f"{implant}.drawing")
        gate = gate & vt if fl.implant == implant else gate - vt
    return gate.area() * 1e-6


def with_device(design: Design, name: str, **changes: object) -> Design:
    return dataclasses.replace(design, devices=tuple(
        dataclasses.replace(dev, **changes) if dev.name == name else dev for dev in design.devices))


def without_device(design: Design, name: str) -> Design:
    return dataclasses.replace(design, devices=tuple(dev for dev in design.devices if dev.name != name))


@pytest.mark.parametrize("layer", SYMMETRIC)
def test_layer_is_its_own_mirror_image(layer: str, dtdc: Design, gds: db.Layout) -> None:
    xor = mirror_xor(gds, f"{layer}.drawing") - matched_zone(gds, dtdc)
    assert xor.is_empty(), f"{layer}: {xor.area() * 1e-6:.3f} um2 off mirror, within {xor.bbox()}"


@pytest.mark.parametrize("layer", ("met3", "met4", "via3"))
def test_crossover_layers_differ_only_near_the_axis(layer: str, dtdc: Design, gds: db.Layout) -> None:
    """A pair's crossing (met3 jog of one net, met4 bridge of the other) is the one asymmetry drawn outside the
    matched groups."""
    axis = top(gds).bbox().center().x
    bbox = top(gds).bbox()
    band = db.Region(db.Box(axis - CROSSOVER_BAND_NM, bbox.bottom, axis + CROSSOVER_BAND_NM, bbox.top))
    off_band = mirror_xor(gds, f"{layer}.drawing") - band - matched_zone(gds, dtdc)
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
    """Devices split across the axis keep their total; absent flavours must measure zero."""
    wanted_um2 = sum(dev.w * dev.l for dev in dtdc.devices if dev.flavour == flavour) + dummy_area_um2(dtdc, flavour)
    assert abs(gate_area_um2(gds, flavour) - wanted_um2) < 1e-6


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
        (lambda d: with_device(d, "M2", w=6.0), "matched pair M1|M2 differs"),
        (lambda d: with_device(d, "MS2", w=6.0), "mirror pair MS1:MS2 differs"),
        (lambda d: without_device(d, "MS2"), "placement names MS2"),
        (lambda d: with_device(d, "M1", b="tail"), "M1 body on 'tail'"),
        (lambda d: with_device(d, "MC1", b="vss"), "MC1 body on 'vss'"),
        (lambda d: with_device(d, "MIN", w=0.6), "MIN: half of w = 0.6 um is under the nfet_01v8 minimum"),
        (lambda d: with_device(d, "MT1", nf=3, w=6.0), "MT1: 3 fingers do not split"),
        (lambda d: with_device(d, "MRN1", flavour="pfet_01v8", b="vdd"), "MRN1 .* in the nMOS row"),
    ],
    ids=["unequal_pair", "unequal_mirror_pair", "missing_device", "nmos_body", "pmos_body", "half_under_min_w", "odd_fingers",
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


# the complementary input and the dense placement

# Points of the sizer's box (sitlatch.size.VARS order): n pair W, L; p pair W, L; tail W; tailp W; helper W;
# latch input W, um. "mid" is the hand-picked point of build/c_design_mid.toml (both pairs 8/0.5 um);
# "large" the sizer's choice of build/c_design_large.toml (`sitlatch size dtdc ... --maxiter 10 --popsize 6`,
# 2026-12-24 23:17 UTC); "box_low" and "box_high" the corners of the sizer's box.
COMPLEMENTARY = {
    "mid": (8.0, 0.5, 8.0, 0.5, 2.0, 2.0, 1.0, 2.0, 1.0, 0.5),
    "large": (14.818, 0.449, 15.651, 0.714, 1.044, 1.214, 2.641, 2.543, 2.62, 0.5),
    "box_low": (2.0, 0.35, 2.0, 0.35, 1.0, 1.0, 0.5, 1.0, 1.0, 0.42),
    "box_high": (24.0, 1.0, 24.0, 1.0, 8.0, 8.0, 4.0, 4.0, 6.0, 2.0),
}
FIRST_CUT_AREA_UM2 = 659.1  # the first cut as drawn before the dense placement: 34.60 x 19.05 um
METALS = ("met1", "met2", "met3", "met4")


def complementary(point: str) -> Design:
    from sitlatch import size  # numpy and scipy, only for these tests

    return size.design_from(COMPLEMENTARY[point])


DESIGN = ROOT / "designs" / "dtdc" / "design.toml"  # the sized design, whatever the sizer last wrote


@pytest.fixture(scope="module", params=["first cut", "design", *COMPLEMENTARY])
def drawn(request: pytest.FixtureRequest, tmp_path_factory: pytest.TempPathFactory) -> tuple[Design, db.Layout]:
    """A design and its drawing read back: the first cut, the sized design and the complementary input at each
    point of the sizer's box."""
    d = designs.load(FIRST_CUT) if request.param == "first cut" \
        else designs.load(DESIGN) if request.param == "design" else complementary(request.param)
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
    """Outside the matched groups; inside them an odd finger count and the bars of A and B on their own
    levels differ from their images (tests/test_layoutcheck.py holds the groups)."""
    d, layout = drawn
    xor = mirror_xor(layout, f"{layer}.drawing") - matched_zone(layout, d)
    assert xor.is_empty(), f"{layer}: {xor.area() * 1e-6:.3f} um2 off mirror, within {xor.bbox()}"


@pytest.mark.parametrize("layer", DEVICE_LAYERS)
def test_every_drawing_is_its_own_mirror_image_in_its_devices(layer: str, drawn: tuple[Design, db.Layout]) -> None:
    """Diffusions, gates, wells, implants and taps, the matched groups and their rings too: each device has
    the same surroundings as its image."""
    _, layout = drawn
    xor = mirror_xor(layout, f"{layer}.drawing")
    assert xor.is_empty(), f"{layer}: {xor.area() * 1e-6:.3f} um2 off mirror, within {xor.bbox()}"


@pytest.mark.parametrize("layer", ("met3", "met4", "via3"))
def test_every_drawing_differs_only_at_the_crossovers(layer: str, drawn: tuple[Design, db.Layout]) -> None:
    d, layout = drawn
    bbox = top(layout).bbox()
    axis = bbox.center().x
    band = db.Region(db.Box(axis - CROSSOVER_BAND_NM, bbox.bottom, axis + CROSSOVER_BAND_NM, bbox.top))
    off_band = mirror_xor(layout, f"{layer}.drawing") - band - matched_zone(layout, d)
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
    wanted = sum(dev.w * dev.l for dev in d.devices if dev.flavour == flavour) + dummy_area_um2(d, flavour)
    assert abs(gate_area_um2(layout, flavour) - wanted) < 1e-6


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
        tiers = blocks.tier_plans(d)
        local = {net: kind for tier in tiers for net, kind in tier.local.items()}
        assert local == wanted
        on_tracks = {net for tier in tiers for e in tier.entries for net in e[1:] if net not in "12"}
        assert not on_tracks & set(local)
        assert {"fn", "fp", "outn", "outp", "inn", "inp", "clk", "clkb"} <= on_tracks


def test_channel_has_one_met3_row_per_planned_track(drawn: tuple[Design, db.Layout]) -> None:
    """Every track row of the plan is drawn, and no other: the met3 shapes one track high, by height."""
    d, layout = drawn
    entries = [e for tier in blocks.tier_plans(d) for e in tier.entries]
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
    layout = db.Layout()
    layout.dbu = 0.001
    rows_of = [(tier.block.design, tier.rows, tier.local, tier.crossing, kind)
               for tier in blocks.tier_plans(d) for kind in tier.rows]
    for sub, rows, local, crossing, kind in rows_of:
        pairs = rows[kind]
        mos = blocks.row_cells(layout, sub, rows, kind, local, crossing)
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
        if isinstance(mos[-1], blocks._GroupHalf):  # the group is centred on the axis
            assert axis == prev_right
        else:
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


# the ABBA plans, the matched row primitive, the open tap ring

from sitlatch.layout import devices, place  # noqa: E402


@pytest.mark.parametrize("nf", range(1, 14))
def test_abba_plan_has_every_finger_once_and_a_dummy_at_each_end(nf: int) -> None:
    segments = place.plan(nf)
    roles = [r for gates, _ in segments for r in gates]
    assert roles.count("A") == nf and roles.count("B") == nf and roles.count("D") == 2
    assert roles[0] == roles[-1] == "D" and "D" not in roles[1:-1]
    assert [len(g) for g, _ in segments] == [len(g) for g, _ in segments][::-1]  # its geometry is its own image
    inner = [r for r in roles if r != "D"]
    assert inner[0] == "A" and (inner[-1] == "A" or nf == 1)  # one finger each: A B, no ABBA possible
    for gates, first in segments:  # every diffusion's strips are consistent (strip_nets refuses otherwise)
        devices.strip_nets(["s" if r == "D" else r for r in gates], {"S": "s", "dA": "dA", "dB": "dB"}[first],
                           "s", {"A": "dA", "B": "dB"})


def alone_on_source(segments: list[tuple[list[str], str]]) -> dict[str, int]:
    """Each device's fingers whose source strip serves no other active finger (next to a dummy or a break)."""
    alone = {"A": 0, "B": 0}
    for gates, first in segments:
        strips = devices.strip_nets(["s" if r == "D" else r for r in gates],
                                    {"S": "s", "dA": "dA", "dB": "dB"}[first], "s", {"A": "dA", "B": "dB"})
        for k, net in enumerate(strips):
            users = [i for i in (k - 1, k) if 0 <= i < len(gates) and gates[i] != "D"]
            if net == "s" and len(users) == 1:
                alone[gates[users[0]]] += 1
    return alone


# listed miss: layout v3's single diffusion leaves two of A's fingers alone on their source strips and none of
# B's where nf/2 is even; layout v4 broke the row at its centre, and was not adopted (the dtdc manual, Layout v4)
V3_UNEQUAL = (4, 8, 12)


@pytest.mark.parametrize("nf", [pytest.param(nf, marks=pytest.mark.xfail(strict=True, reason="listed miss: v3's plan"))
                                if nf in V3_UNEQUAL else nf for nf in range(1, 14)])
def test_abba_plan_gives_both_devices_alike_many_fingers_alone_on_their_source_strip(nf: int) -> None:
    # a strip's contacts carry the current of the fingers it serves, so a finger alone on its strip sees less
    # source resistance; with two such fingers on A and none on B the extraction read 0.76 mV of systematic offset
    alone = alone_on_source(place.plan(nf))
    assert alone["A"] == alone["B"]


@pytest.mark.parametrize("gates, counts", [
    (["D"] + ["A"] * 4 + ["B"] * 8 + ["A"] * 4 + ["D"], {"A": 2, "B": 0}),  # layout v3's single diffusion
    (["D"] + ["B"] * 4 + ["A"] * 8 + ["B"] * 4 + ["D"], {"A": 0, "B": 2}),
])
def test_fingers_alone_on_their_source_strip_are_counted(gates: list[str], counts: dict[str, int]) -> None:
    assert alone_on_source([(gates, "S")]) == counts


def pair_of(nf: int, kind: str = "n", l: float = 0.4, wf: float = 1.0) -> tuple[Device, Device]:
    flavour, b = ("nfet_01v8_lvt", "vss") if kind == "n" else ("pfet_01v8_lvt", "vdd")
    a = Device("MA", flavour, "xn", "inn", "tail", b, round(wf * nf, 6), l, nf)
    return a, dataclasses.replace(a, name="MB", d="xp", g="inp")


@pytest.mark.parametrize("nf", range(1, 11))
@pytest.mark.parametrize("kind", ["n", "p"])
def test_abba_row_centroids_meet_or_are_pitch_over_nf_apart(nf: int, kind: str) -> None:
    """An even count puts both centroids on the row's centre; an odd one leaves them one gate pitch over nf
    apart, A to the left (the least one row allows)."""
    layout = db.Layout()
    layout.dbu = 0.001
    a, b = pair_of(nf, kind)
    g = place.abba(layout, a, b, kind, name="row")
    xs = {net: [(box.left + box.right) / 2 for n, box in g.row.gates if n == net] for net in ("inn", "inp", "tail")}
    assert len(xs["inn"]) == len(xs["inp"]) == nf and len(xs["tail"]) == 2
    ca, cb = sum(xs["inn"]) / nf, sum(xs["inp"]) / nf
    pitch = a.l + max(2 * kit.rule("licon.poly_space") + kit.rule("licon.size"), kit.rule("poly.space"))
    if nf % 2 == 0:
        assert ca == pytest.approx(g.centre, abs=1e-9) and cb == pytest.approx(g.centre, abs=1e-9)
    else:
        assert cb - ca == pytest.approx(pitch / nf, abs=1e-9)
    assert min(xs["tail"]) < min(xs["inn"]) and max(xs["tail"]) > max(xs["inn"])


def test_mos_row_refuses_inconsistent_strips_and_levels() -> None:
    with pytest.raises(SitlatchError, match="dummy stands between two source strips"):
        devices.strip_nets(["s"], "d", "s", {})
    with pytest.raises(SitlatchError, match="its drain or the source must be on its left"):
        devices.strip_nets(["ga", "gb"], "s", "s", {"ga": "da", "gb": "db"})
    layout = db.Layout()
    layout.dbu = 0.001
    seg = [(["s", "da", "s"], ["ga", "ga"])]
    with pytest.raises(SitlatchError, match="net 'da' needs level 1 or 2"):
        devices.mos_row(layout, "nfet_01v8", 1.0, 0.35, seg, "s", {"ga": 1}, name="r1")
    with pytest.raises(SitlatchError, match="a segment of 2 gates needs 3 strips"):
        devices.mos_row(layout, "nfet_01v8", 1.0, 0.35, [(["s", "da"], ["ga", "ga"])], "s", {"ga": 1, "da": 1}, name="r2")
    with pytest.raises(SitlatchError, match="l >= 0.33 um"):  # separately contacted gates need a contact's width
        devices.mos_row(layout, "nfet_01v8", 1.0, 0.15, [(["s", "da", "s", "db"], ["ga", "ga", "gb"])],
                        "s", {"ga": 2, "gb": 1, "da": 2, "db": 1}, name="r3")


@pytest.mark.parametrize("nf, kind, l, wf", [(7, "p", 0.7, 1.82), (9, "p", 0.7, 1.82), (8, "n", 0.4, 1.94)])
def test_crossed_drains_are_drawn_alike(nf: int, kind: str, l: float, wf: float) -> None:
    """Each drain has a bar on the far level over one half and on the near level over the other, of equal
    length to the other drain's; A's strips jump over B's near bar on the left, B's over A's on the right, the
    jumpers mirror images; the gate area is the pair's and two dummies'."""
    layout = db.Layout()
    layout.dbu = 0.001
    a, b = pair_of(nf, kind, l=l, wf=wf)
    g = place.abba(layout, a, b, kind, name="row")
    cell = g.row.cell
    gate = (db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer("poly.drawing"))))
            & db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer("diff.drawing")))))
    assert gate.area() * 1e-6 == pytest.approx((2 * nf + 2) * wf * l)
    bars = {net: g.row.terminals[net] for net in (a.d, b.d)}
    assert all(len(v) == 2 for v in bars.values()), "the drains do not cross"
    y_far, y_near = g.row.d_level_y[2], g.row.d_level_y[1]
    (xa_left, xa_right), (xb_left, xb_right) = bars[a.d], bars[b.d]
    assert xa_left.center().y == pytest.approx(y_far) and xa_right.center().y == pytest.approx(y_near)
    assert xb_left.center().y == pytest.approx(y_near) and xb_right.center().y == pytest.approx(y_far)
    for left, right in ((xa_left, xb_right), (xb_left, xa_right)):  # each bar's image is the other drain's
        assert left.left + right.right == pytest.approx(2 * g.centre, abs=1e-6)
        # but for the crossing: A's bars reach the jog at the axis, B's stop 0.27 um short of it
        assert left.width() - right.width() == pytest.approx(0.4 if left is xa_left else -0.4, abs=1e-6)
    diff_y = (g.diff.bottom + g.diff.top) / 2
    drain_side = [k for k in g.row.keepout_m2 if (k.center().y - diff_y) * (y_far - diff_y) > 0]
    jumpers = sorted((k.left + k.right) / 2 for k in drain_side[1:])
    bridge = drain_side[0]
    assert (bridge.left + bridge.right) / 2 == pytest.approx(g.centre)
    assert len(jumpers) % 2 == 0 and len([x for x in jumpers if x < g.centre]) == len(jumpers) // 2


@pytest.mark.parametrize("nf, kind, l, wf", [(4, "n", 0.4, 1.0), (7, "p", 0.7, 1.82), (9, "p", 0.7, 1.82),
                                             (8, "n", 0.4, 1.94)])
def test_crossed_gates_are_drawn_alike(nf: int, kind: str, l: float, wf: float) -> None:
    """Each gate has its bar on the far level over one half and on the near level over the other, A far on the
    left; each bar's image is the other gate's, but for the crossing at the centre (A's jog, B's bridge)."""
    layout = db.Layout()
    layout.dbu = 0.001
    a, b = pair_of(nf, kind, l=l, wf=wf)
    g = place.abba(layout, a, b, kind, name="row")
    bars = {net: g.row.terminals[net] for net in (a.g, b.g)}
    assert all(len(v) == 2 for v in bars.values()), "the gates do not cross"
    (a_left, a_right), (b_left, b_right) = bars[a.g], bars[b.g]
    diff_y = (g.diff.bottom + g.diff.top) / 2
    assert abs(a_left.center().y - diff_y) > abs(b_left.center().y - diff_y)
    assert a_left.center().y == pytest.approx(b_right.center().y)
    assert b_left.center().y == pytest.approx(a_right.center().y)
    for left, right in ((a_left, b_right), (b_left, a_right)):
        assert left.left + right.right == pytest.approx(2 * g.centre, abs=1e-6)
        assert left.width() - right.width() == pytest.approx(0.4 if left is a_left else -0.4, abs=1e-6)
    gate_side = [k for k in g.row.keepout_m2 if (k.center().y - diff_y) * (a_left.center().y - diff_y) > 0]
    assert len(gate_side) == 1 and gate_side[0].center().x == pytest.approx(g.centre)


@pytest.mark.parametrize("nf", [1, 2])
def test_gates_without_room_to_cross_keep_one_bar_each(nf: int) -> None:
    """One finger each has nothing to cross; with two, B's single fingers beside the centre leave no room for a
    contact on bars that stop short of the crossing, so the gates stay layered, A's bar the far one."""
    layout = db.Layout()
    layout.dbu = 0.001
    a, b = pair_of(nf)
    g = place.abba(layout, a, b, "n", name="row")
    (a_bar,), (b_bar,) = g.row.terminals[a.g], g.row.terminals[b.g]
    diff_y = (g.diff.bottom + g.diff.top) / 2
    assert abs(a_bar.center().y - diff_y) > abs(b_bar.center().y - diff_y)


def test_gate_crossing_refuses_gates_on_the_wrong_levels() -> None:
    layout = db.Layout()
    layout.dbu = 0.001
    seg = [(["s", "da", "s", "db", "s", "db", "s", "da", "s"], ["ga", "ga", "gb", "gb", "gb", "gb", "ga", "ga"])]
    levels = {"ga": 1, "gb": 2, "da": 2, "db": 1}
    with pytest.raises(SitlatchError, match="a gate crossing needs gates ga on level 2 and gb on level 1"):
        devices.mos_row(layout, "nfet_01v8", 1.0, 0.4, seg, "s", levels, name="r1", gate_cross=("ga", "gb"))
    with pytest.raises(SitlatchError, match="a gate crossing needs gates gc on level 2"):
        devices.mos_row(layout, "nfet_01v8", 1.0, 0.4, seg, "s", {**levels, "ga": 2, "gb": 1}, name="r2",
                        gate_cross=("gc", "gb"))
    row = devices.mos_row(layout, "nfet_01v8", 1.0, 0.4, seg, "s", {**levels, "ga": 2, "gb": 1}, name="r3",
                          gate_cross=("ga", "gb"))
    assert len(row.terminals["ga"]) == len(row.terminals["gb"]) == 2


@pytest.mark.parametrize("open_side", [None, "bottom", "top"])
def test_tap_ring_is_closed_or_open_on_one_side(open_side) -> None:
    layout = db.Layout()
    layout.dbu = 0.001
    ring = devices.tap_ring(layout, "p", db.DBox(0, 0, 5, 3), 0.29, open_side, 0.145, name="ring")
    tap = db.Region(ring.cell.begin_shapes_rec(layout.layer(*kit.layer("tap.drawing")))).merged()
    assert tap.count() == 1
    holes = sum(p.holes() for p in tap.each())
    assert holes == (1 if open_side is None else 0)
    assert (db.Region(ring.cell.begin_shapes_rec(layout.layer(*kit.layer("met1.drawing"))))).is_empty()
    if open_side == "bottom":
        assert tap.bbox().bottom == -145 and tap.bbox().top == 3290


def test_sized_design_draws_under_the_area_limit(tmp_path: Path) -> None:
    limits = tomllib.loads((ROOT / "signoff" / "dtdc.limits.toml").read_text())
    (area,) = [row for row in limits["spec"] if row["name"] == "area"]
    area_um2 = blocks.area_um2(designs.load(DESIGN), tmp_path)
    assert area_um2 < area["max"], f"{area_um2:.0f} um2 over the {area['max']} um2 limit"


@pytest.mark.parametrize("nf, kind, l", [(4, "n", 0.4), (8, "n", 0.4), (9, "p", 0.7), (7, "p", 0.7)])
def test_source_feed_balances_the_bus_to_each_device(nf: int, kind: str, l: float) -> None:
    """On the left half, the bus lengths from the source's column to A's fingers and to B's add up alike, within
    a grid step a finger, and the column stands between the row's end and its centre."""
    layout = db.Layout()
    layout.dbu = 0.001
    a, b = pair_of(nf, kind, l=l)
    g = place.abba(layout, a, b, kind, name="row")
    x = blocks._source_feed(g)
    c0 = round(g.centre * 1000)
    a_x, b_x = ([round((box.left + box.right) * 500) for n, box in g.row.gates if n == net and box.right * 1000 < c0]
                for net in (a.g, b.g))
    assert round(g.diff.left * 1000) < x < c0
    assert abs(sum(abs(p - x) for p in a_x) - sum(abs(p - x) for p in b_x)) <= 5 * (len(a_x) + len(b_x))


def test_source_feed_of_one_finger_each_is_the_row_end() -> None:
    layout = db.Layout()
    layout.dbu = 0.001
    a, b = pair_of(1)
    g = place.abba(layout, a, b, "n", name="row")
    assert blocks._source_feed(g) == round((g.centre - g.half_width) * 1000)
