from __future__ import annotations

import dataclasses
import itertools
import math
from dataclasses import dataclass, field

import klayout.db as db

from sitlatch import SitlatchError, kit

GRID_NM = round(kit.GRID_UM * 1000)
BUS_NM = 260  # met1 bus height: takes a via1 with 0.055 um all round
GATE_SIDES = ("bottom", "top")
TAP_KINDS = ("p", "n")
METALS = ("li", "met1", "met2", "met3", "met4")
_LAYER_OF = {"li": "li1.drawing", "met1": "met1.drawing", "met2": "met2.drawing", "met3": "met3.drawing",
             "met4": "met4.drawing"}
_names = itertools.count()


@dataclass(frozen=True)
class Prim:
    """A drawn primitive: its cell, the met1 boxes (um) where a wire may land, by terminal, and its extent."""

    cell: db.Cell
    terminals: dict[str, list[db.DBox]]
    bbox: db.DBox

    def pin(self, terminal: str) -> db.DBox:
        """The main landing box of a terminal (a bus or bar, not a strip)."""
        return self.terminals[terminal][0]


@dataclass(frozen=True)
class Mos(Prim):
    """A MOS device: 'd', 's', 'g' terminals; diff is its diffusion, well its nwell (PMOS) or None."""

    flavour: str = ""
    w: float = 0.0  # total width, um
    l: float = 0.0  # gate length, um
    nf: int = 1
    gate_side: str = "bottom"
    diff: db.DBox = field(default_factory=db.DBox)
    well: db.DBox | None = None


def _nm(rule: str) -> int:
    return round(kit.rule(rule) * 1000)


def _grid_up(value: float) -> int:
    return int(math.ceil(value / GRID_NM - 1e-9)) * GRID_NM


def _on_grid(value_um: float, what: str) -> int:
    """value in nm; a value off the 5 nm grid is refused, since snapping would change what LVS compares."""
    steps = value_um * 1000 / GRID_NM
    if abs(steps - round(steps)) > 1e-6:
        raise SitlatchError(f"{what} = {value_um} um: off the {GRID_NM} nm grid; refused, not snapped")
    return round(steps) * GRID_NM


def _fit(lo: int, hi: int, size: int, space: int) -> list[int]:
    """Lower edges of as many cuts of size nm at space nm as fit in [lo, hi], centred on the grid."""
    if hi - lo < size:
        return []
    count = (hi - lo + space) // (size + space)
    span = count * size + (count - 1) * space
    start = lo + ((hi - lo - span) // 2) // GRID_NM * GRID_NM
    return [start + i * (size + space) for i in range(count)]


class _Pen:
    """Draws boxes in nm on kit layers into one cell."""

    def __init__(self, layout: db.Layout, name: str) -> None:
        if abs(layout.dbu - 0.001) > 1e-12:
            raise SitlatchError(f"layout database unit {layout.dbu} um: the primitives need 0.001 um")
        if layout.has_cell(name):
            raise SitlatchError(f"cell '{name}': already in this layout")
        self.layout = layout
        self.cell = layout.create_cell(name)

    def layer(self, name: str) -> int:
        number, datatype = kit.layer(name)
        return self.layout.layer(number, datatype)

    def box(self, name: str, x1: int, y1: int, x2: int, y2: int) -> db.Box:
        shape = db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        if shape.width() <= 0 or shape.height() <= 0:
            raise SitlatchError(f"cell '{self.cell.name}': empty {name} box {shape}")
        self.cell.shapes(self.layer(name)).insert(shape)
        return shape

    def cuts(self, name: str, xs: list[int], ys: list[int], size: int) -> None:
        for x in xs:
            for y in ys:
                self.box(name, x, y, x + size, y + size)

    def extent(self, *names: str) -> db.Box:
        box = db.Box()
        for name in names:
            box += self.cell.bbox(self.layer(name))
        return box


def _um(box: db.Box) -> db.DBox:
    return db.DBox(box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)


def _grow(box: db.Box, dx: int, dy: int | None = None) -> db.Box:
    return box.enlarged(dx, dx if dy is None else dy)


def _name(prefix: str, name: str | None) -> str:
    return name if name else f"{prefix}_{next(_names)}"


def _fmt(value_um: float) -> str:
    return f"{value_um:g}".replace(".", "p").replace("-", "m")


@dataclass(frozen=True)
class _Strips:
    """Heights of the source/drain strips over a finger, nm."""

    licon_ys: list[int]
    li_y1: int
    li_y2: int
    mcon_ys: list[int]
    m1_y1: int
    m1_y2: int


def _gate_spacing() -> tuple[int, int]:
    """Diffusion end to the first gate, and gate to gate (the inner strips), nm."""
    to_gate, con = _nm("licon.poly_space"), _nm("licon.size")
    sd_out = max(to_gate + con + _nm("licon.diff_enc_one"), _nm("diff.ext_poly"))
    sd_in = max(2 * to_gate + con, _nm("poly.space"))
    return sd_out, sd_in


def _strips(flavour: str, wf: int) -> _Strips:
    con, con_space, li_enc = _nm("licon.size"), _nm("licon.space"), _nm("li.licon_enc_one")
    mcon, m1_enc_one = _nm("mcon.size"), _nm("met1.mcon_enc_one")
    licon_ys = _fit(_nm("licon.diff_enc"), wf - _nm("licon.diff_enc"), con, con_space)
    if not licon_ys:
        raise SitlatchError(f"{flavour}: finger width {wf / 1000} um holds no contact")
    li_y1, li_y2 = licon_ys[0] - li_enc, licon_ys[-1] + con + li_enc
    short = _grid_up(kit.rule("li.area") * 1e6 / con) - (li_y2 - li_y1)
    if short > 0:  # li.6: lengthen the strip both ways
        li_y1, li_y2 = li_y1 - _grid_up(short / 2), li_y2 + _grid_up(short / 2)
    mcon_ys = _fit(li_y1, li_y2, mcon, _nm("mcon.space"))
    return _Strips(licon_ys, li_y1, li_y2, mcon_ys, mcon_ys[0] - m1_enc_one, mcon_ys[-1] + mcon + m1_enc_one)


def _draw_strip(pen: _Pen, x: int, strips: _Strips) -> tuple[int, int]:
    """Draws a licon column with its left edge at x, li over it and an mcon column, and returns the x span of
    the strip's met1."""
    con, mcon, m1_enc = _nm("licon.size"), _nm("mcon.size"), _nm("met1.mcon_enc")
    pen.cuts("licon1.drawing", [x], strips.licon_ys, con)
    pen.box("li1.drawing", x, strips.li_y1, x + con, strips.li_y2)
    mx = x + (con - mcon) // 2
    pen.cuts("mcon.drawing", [mx], strips.mcon_ys, mcon)
    return mx - m1_enc, mx + mcon + m1_enc


def _implants(pen: _Pen, flavour: str, diffusion: db.Box) -> db.Box | None:
    """Source/drain implant and threshold adjust over the diffusion, and a PMOS device's nwell, which it returns."""
    fl = kit.flavour(flavour)
    imp = _grow(diffusion, _nm("implant.diff_enc"))
    pen.box("psdm.drawing" if fl.is_p else "nsdm.drawing", imp.left, imp.bottom, imp.right, imp.top)
    if fl.implant:
        vt = _grow(diffusion, _nm(f"{fl.implant}.gate_enc"))
        pen.box(f"{fl.implant}.drawing", vt.left, vt.bottom, vt.right, vt.top)
    if not fl.is_p:
        return None
    well = _grow(diffusion, _nm("nwell.pdiff_enc")) + pen.cell.bbox()
    pen.box("nwell.drawing", well.left, well.bottom, well.right, well.top)
    return well


def _flip(pen: _Pen, gate_side: str, wf: int) -> db.Trans:
    """Mirrors the cell about its diffusion when the gate is on top, and returns the mirror for the boxes kept
    so far."""
    if gate_side != "top":
        return db.Trans()
    flip = db.Trans(db.Trans.M0, db.Vector(0, wf))
    pen.cell.transform(flip)
    return flip


def mos(
    layout: db.Layout,
    flavour: str,
    w: float,
    l: float,
    nf: int = 1,
    name: str | None = None,
    gate_side: str = "bottom",
) -> Mos:
    """A MOS device of total width w um (w/nf a finger), gate length l um and nf fingers, its body not tied.

        D bus    met1 ===========================   drain strips rise into it
        diff     | s | g | d | g | s |              every strip: licon, li, mcon, met1
        S bus    met1 ===========================   source strips drop into it
        G bar    met1 ===========================   mcon on li over the poly bar (licon under npc)

    gate_side "top" mirrors the device about its diffusion."""
    fl = kit.flavour(flavour)
    if not isinstance(nf, int) or nf < 1:
        raise SitlatchError(f"{flavour}: nf = {nf!r}; a whole number of fingers, at least 1")
    if gate_side not in GATE_SIDES:
        raise SitlatchError(f"{flavour}: gate_side '{gate_side}'; one of {', '.join(GATE_SIDES)}")
    w_nm, l_nm = _on_grid(w, f"{flavour} w"), _on_grid(l, f"{flavour} l")
    if w_nm % nf or (w_nm // nf) % GRID_NM:
        raise SitlatchError(f"{flavour}: finger width w/nf = {w}/{nf} um is off the {GRID_NM} nm grid; refused")
    wf = w_nm // nf
    if wf < round(fl.min_w * 1000):
        raise SitlatchError(f"{flavour}: finger width {wf / 1000} um under the minimum {fl.min_w} um")
    if l_nm < round(fl.min_l * 1000):
        raise SitlatchError(f"{flavour}: l = {l} um under the minimum {fl.min_l} um")

    pen = _Pen(layout, _name(f"{flavour}_w{_fmt(w)}_l{_fmt(l)}_nf{nf}", name))
    con, con_space = _nm("licon.size"), _nm("licon.space")
    mcon, mcon_space = _nm("mcon.size"), _nm("mcon.space")
    m1_space = _nm("met1.space")

    # diffusion and strips
    sd_out, sd_in = _gate_spacing()
    pitch = l_nm + sd_in
    gate_x = [sd_out + i * pitch for i in range(nf)]
    diff = pen.box("diff.drawing", 0, 0, 2 * sd_out + nf * l_nm + (nf - 1) * sd_in, wf)
    strips = _strips(flavour, wf)
    first = sd_out - _nm("licon.poly_space") - con
    m1_x = [_draw_strip(pen, first + j * pitch, strips) for j in range(nf + 1)]

    # source and drain buses
    left, right = m1_x[0][0], m1_x[-1][1]
    d_bus = db.Box(left, strips.m1_y2 + m1_space, right, strips.m1_y2 + m1_space + BUS_NM)
    s_bus = db.Box(left, strips.m1_y1 - m1_space - BUS_NM, right, strips.m1_y1 - m1_space)
    terminals: dict[str, list[db.Box]] = {"d": [d_bus], "s": [s_bus], "g": []}
    for j, (x1, x2) in enumerate(m1_x):
        if j % 2:
            terminals["d"].append(pen.box("met1.drawing", x1, strips.m1_y1, x2, d_bus.top))
        else:
            terminals["s"].append(pen.box("met1.drawing", x1, s_bus.bottom, x2, strips.m1_y2))
    pen.box("met1.drawing", d_bus.left, d_bus.bottom, d_bus.right, d_bus.top)
    pen.box("met1.drawing", s_bus.left, s_bus.bottom, s_bus.right, s_bus.top)

    # gate fingers, poly bar, G bar
    pc_top = min(-_nm("licon.poly_diff_space"), strips.li_y1 - _nm("li.space"))
    if fl.is_p:  # licon.9: poly contact clear of the psdm over the diffusion
        pc_top = min(pc_top, -(_nm("implant.diff_enc") + _nm("licon.psdm_space")))
    pc_y = [pc_top - con]
    poly_enc, poly_enc_one = _nm("licon.poly_enc"), _nm("licon.poly_enc_one")
    bar_x1, bar_x2 = gate_x[0], gate_x[-1] + l_nm
    pad = max(0, _grid_up((con + 2 * poly_enc_one - (bar_x2 - bar_x1)) / 2))
    bar_x1, bar_x2 = bar_x1 - pad, bar_x2 + pad
    pc_x = _fit(bar_x1 + poly_enc_one, bar_x2 - poly_enc_one, con, con_space)
    poly_bar = pen.box("poly.drawing", bar_x1, pc_top - con - poly_enc, bar_x2, pc_top + poly_enc)
    for x in gate_x:
        pen.box("poly.drawing", x, poly_bar.top, x + l_nm, wf + _nm("poly.ext_diff"))
    pen.cuts("licon1.drawing", pc_x, pc_y, con)
    npc = _grow(db.Box(pc_x[0], pc_y[0], pc_x[-1] + con, pc_top), _nm("licon.npc_enc"))
    pen.box("npc.drawing", npc.left, npc.bottom, npc.right, npc.top)
    g_bar = db.Box(left, s_bus.bottom - m1_space - BUS_NM, right, s_bus.bottom - m1_space)
    gm_y = g_bar.bottom + (BUS_NM - mcon) // 2 // GRID_NM * GRID_NM
    gm_x = _fit(bar_x1, bar_x2, mcon, mcon_space)
    pen.cuts("mcon.drawing", gm_x, [gm_y], mcon)
    pen.box("li1.drawing", bar_x1, gm_y, bar_x2, pc_top)
    terminals["g"].append(pen.box("met1.drawing", g_bar.left, g_bar.bottom, g_bar.right, g_bar.top))

    well = _implants(pen, flavour, diff)
    flip = _flip(pen, gate_side, wf)
    return Mos(
        cell=pen.cell,
        terminals={k: [_um(flip * b) for b in v] for k, v in terminals.items()},
        bbox=pen.cell.dbbox(),
        flavour=flavour,
        w=w_nm / 1000,
        l=l_nm / 1000,
        nf=nf,
        gate_side=gate_side,
        diff=_um(diff),
        well=_um(flip * well) if well is not None else None,
    )


def _tap_layers(kind: str) -> tuple[str, bool]:
    if kind not in TAP_KINDS:
        raise SitlatchError(f"tap kind '{kind}': 'p' (substrate tap, psdm) or 'n' (well tap, nsdm in nwell)")
    return ("psdm.drawing", False) if kind == "p" else ("nsdm.drawing", True)


def tap(layout: db.Layout, kind: str, w: float, h: float, name: str | None = None) -> Prim:
    """A w x h um tap at the origin (lower left), contacted through li to met1 over its whole area; terminal 'b'."""
    implant, in_well = _tap_layers(kind)
    w_nm, h_nm = _on_grid(w, "tap w"), _on_grid(h, "tap h")
    con, mcon = _nm("licon.size"), _nm("mcon.size")
    enc_one, enc = _nm("licon.tap_enc_one"), _nm("licon.diff_enc_one")
    ex, ey = (enc, enc_one) if h_nm >= w_nm else (enc_one, enc)
    xs = _fit(ex, w_nm - ex, con, _nm("licon.space"))
    ys = _fit(ey, h_nm - ey, con, _nm("licon.space"))
    m_enc = _nm("met1.mcon_enc_one")
    mxs = _fit(m_enc, w_nm - m_enc, mcon, _nm("mcon.space"))
    mys = _fit(m_enc, h_nm - m_enc, mcon, _nm("mcon.space"))
    if not (xs and ys and mxs and mys):
        raise SitlatchError(f"{kind} tap {w} x {h} um: too small for a contact (at least 0.29 x 0.41 um)")
    if w_nm * h_nm < kit.rule("tap.area") * 1e6 or w_nm * h_nm < kit.rule("met1.area") * 1e6:
        raise SitlatchError(f"{kind} tap {w} x {h} um: under the tap or met1 minimum area")
    pen = _Pen(layout, _name(f"{kind}tap_w{_fmt(w)}_h{_fmt(h)}", name))
    body = pen.box("tap.drawing", 0, 0, w_nm, h_nm)
    pen.cuts("licon1.drawing", xs, ys, con)
    pen.box("li1.drawing", 0, 0, w_nm, h_nm)
    pen.cuts("mcon.drawing", mxs, mys, mcon)
    m1 = pen.box("met1.drawing", 0, 0, w_nm, h_nm)
    imp = _grow(body, _nm("implant.diff_enc"))
    pen.box(implant, imp.left, imp.bottom, imp.right, imp.top)
    if in_well:
        _well(pen, _grow(body, _nm("nwell.tap_enc")))
    return Prim(pen.cell, {"b": [_um(m1)]}, pen.cell.dbbox())


def _well(pen: _Pen, box: db.Box) -> db.Box:
    """An nwell over box, widened to the nwell's minimum width where needed."""
    least = _nm("nwell.width")
    dx, dy = max(0, _grid_up((least - box.width()) / 2)), max(0, _grid_up((least - box.height()) / 2))
    box = box.enlarged(dx, dy)
    return pen.box("nwell.drawing", box.left, box.bottom, box.right, box.top)


def guard_ring(
    layout: db.Layout, kind: str, inner_box: db.DBox, width: float = 0.29, name: str | None = None
) -> Prim:
    """A closed ring of tap of the given width around inner_box (um, parent coordinates), contacted to met1
    all round. An 'n' ring also draws nwell over the whole ring and its inside. Terminal 'b': the four sides."""
    implant, in_well = _tap_layers(kind)
    x1, y1 = _on_grid(inner_box.left, "ring inner x"), _on_grid(inner_box.bottom, "ring inner y")
    x2, y2 = _on_grid(inner_box.right, "ring inner x"), _on_grid(inner_box.top, "ring inner y")
    t = _on_grid(width, "ring width")
    con, con_space, mcon, mcon_space = _nm("licon.size"), _nm("licon.space"), _nm("mcon.size"), _nm("mcon.space")
    enc, enc_one, m_enc = _nm("licon.diff_enc_one"), _nm("licon.tap_enc_one"), _nm("met1.mcon_enc_one")
    if t < con + 2 * enc or t < mcon + 2 * m_enc:
        raise SitlatchError(f"{kind} guard ring width {width} um: at least {(con + 2 * enc) / 1000} um")
    hole = min(x2 - x1, y2 - y1) - 2 * _nm("implant.diff_enc")
    if hole < _nm("implant.space"):  # nsd.1 / psd.1 across the implant ring's hole
        raise SitlatchError(f"{kind} guard ring around {inner_box}: inside too small for the implant ring's hole")
    ox1, oy1, ox2, oy2 = x1 - t, y1 - t, x2 + t, y2 + t
    sides = [
        db.Box(ox1, oy1, ox2, y1),  # bottom, full length
        db.Box(ox1, y2, ox2, oy2),  # top, full length
        db.Box(ox1, y1, x1, y2),  # left, between
        db.Box(x2, y1, ox2, y2),  # right, between
    ]
    pen = _Pen(layout, _name(f"{kind}ring", name))
    lx, mx = _fit(enc, t - enc, con, con_space), _fit(m_enc, t - m_enc, mcon, mcon_space)
    # the long sides' cuts stop clear of the corners, and the short sides' start a cut's space past them
    c_in, m_in = con_space - enc, mcon_space - m_enc
    cut_rows = [
        (_fit(ox1 + enc_one, ox2 - enc_one, con, con_space), [oy1 + v for v in lx],
         _fit(ox1 + m_enc, ox2 - m_enc, mcon, mcon_space), [oy1 + v for v in mx]),
        (_fit(ox1 + enc_one, ox2 - enc_one, con, con_space), [y2 + v for v in lx],
         _fit(ox1 + m_enc, ox2 - m_enc, mcon, mcon_space), [y2 + v for v in mx]),
        ([ox1 + v for v in lx], _fit(y1 + c_in, y2 - c_in, con, con_space),
         [ox1 + v for v in mx], _fit(y1 + m_in, y2 - m_in, mcon, mcon_space)),
        ([x2 + v for v in lx], _fit(y1 + c_in, y2 - c_in, con, con_space),
         [x2 + v for v in mx], _fit(y1 + m_in, y2 - m_in, mcon, mcon_space)),
    ]
    m1 = []
    imp_enc = _nm("implant.diff_enc")
    for side, (cxs, cys, mxs, mys) in zip(sides, cut_rows):
        if not (cxs and cys and mxs and mys):
            raise SitlatchError(f"{kind} guard ring around {inner_box}: a side too short for a contact")
        pen.box("tap.drawing", side.left, side.bottom, side.right, side.top)
        pen.cuts("licon1.drawing", cxs, cys, con)
        pen.box("li1.drawing", side.left, side.bottom, side.right, side.top)
        pen.cuts("mcon.drawing", mxs, mys, mcon)
        m1.append(pen.box("met1.drawing", side.left, side.bottom, side.right, side.top))
        imp = _grow(side, imp_enc)
        pen.box(implant, imp.left, imp.bottom, imp.right, imp.top)
    if in_well:
        _well(pen, _grow(db.Box(ox1, oy1, ox2, oy2), _nm("nwell.tap_enc")))
    return Prim(pen.cell, {"b": [_um(b) for b in m1]}, pen.cell.dbbox())


def _cut_rules(lower: str) -> tuple[str, int, int, int, int]:
    """The cut from a metal to the next one up: layer, size, space, enclosure below and above, nm."""
    if lower == "li":
        return "mcon.drawing", _nm("mcon.size"), _nm("mcon.space"), 0, _nm("met1.mcon_enc_one")
    if lower == "met1":
        enc = max(_nm("met1.via_enc_one"), _nm("met2.via_enc_one"))
        return "via.drawing", _nm("via.size"), _nm("via.space"), enc, enc
    if lower == "met2":
        enc = max(_nm("met2.via2_enc_one"), _nm("met3.via2_enc"))
        return "via2.drawing", _nm("via2.size"), _nm("via2.space"), enc, enc
    enc = max(_nm("met3.via3_enc_one"), _nm("met4.via3_enc"))
    return "via3.drawing", _nm("via3.size"), _nm("via3.space"), enc, enc


_MIN = {"li": ("li.width", "li.area"), "met1": ("met1.width", "met1.area"),
        "met2": ("met2.width", "met2.area"), "met3": ("met3.width", "met3.area"),
        "met4": ("met4.width", "met4.area")}


def via_stack(
    layout: db.Layout, from_layer: str, to_layer: str, w: float, h: float, name: str | None = None
) -> Prim:
    """A w x h um stack at the origin (lower left) joining from_layer up to to_layer (li, met1 ... met4),
    each metal drawn over the whole box and each cut array as full as fits. Terminals: one box per metal."""
    aliases = {"li1": "li"}
    lo, hi = aliases.get(from_layer, from_layer), aliases.get(to_layer, to_layer)
    if lo not in METALS or hi not in METALS or METALS.index(lo) >= METALS.index(hi):
        raise SitlatchError(f"via stack {from_layer} -> {to_layer}: from a lower to a higher of {', '.join(METALS)}")
    w_nm, h_nm = _on_grid(w, "via stack w"), _on_grid(h, "via stack h")
    metals = METALS[METALS.index(lo) : METALS.index(hi) + 1]
    for metal in metals:
        width, area = _MIN[metal]
        if min(w_nm, h_nm) < _nm(width) or w_nm * h_nm < kit.rule(area) * 1e6:
            raise SitlatchError(f"via stack {w} x {h} um: under the {metal} minimum width or area")
    pen = _Pen(layout, _name(f"via_{lo}_{hi}_w{_fmt(w)}_h{_fmt(h)}", name))
    terminals = {}
    for metal in metals:
        terminals[metal] = [_um(pen.box(_LAYER_OF[metal], 0, 0, w_nm, h_nm))]
    for lower in metals[:-1]:
        layer, size, space, enc_lo, enc_hi = _cut_rules(lower)
        enc = max(enc_lo, enc_hi)
        xs, ys = _fit(enc, w_nm - enc, size, space), _fit(enc, h_nm - enc, size, space)
        if not (xs and ys):
            raise SitlatchError(f"via stack {w} x {h} um: no room for a {layer.split('.')[0]} cut")
        pen.cuts(layer, xs, ys, size)
    return Prim(pen.cell, terminals, pen.cell.dbbox())


LEVEL_GAP = BUS_NM + 140  # pitch of the bars on one side, nm (met1 0.26 wide, 0.14 apart)


@dataclass(frozen=True)
class Row(Prim):
    """Fingers of several devices in one row (sitlatch.layout.devices.mos_row). terminals: net -> its met1 bars
    (the source's bus, each drain's bar, each gate's bar). gates: (gate net, gate box) left to right, dummies
    under the source's name; diffs: one box a diffusion; keepout_m2: the row's own met2 (jumpers over a bar)."""

    flavour: str = ""
    w: float = 0.0  # finger width, um
    l: float = 0.0
    gate_side: str = "bottom"
    gates: tuple[tuple[str, db.DBox], ...] = ()
    diffs: tuple[db.DBox, ...] = ()
    keepout_m2: tuple[db.DBox, ...] = ()
    levels: dict[str, int] = field(default_factory=dict)
    d_level_y: dict[int, float] = field(default_factory=dict)  # y of each drain bar level's centre


def strip_nets(gates: list[str], first: str, source: str, drain_of: dict[str, str]) -> list[str]:
    """The source/drain strips of one diffusion from its first strip and its gates (a gate's net names its device;
    a gate on the source net is a dummy, source on both sides). Fails where a strip would join two devices'
    drains."""
    strips = [first]
    for gate in gates:
        left = strips[-1]
        if gate == source:
            if left != source:
                raise SitlatchError(f"dummy gate after strip '{left}': a dummy stands between two source strips")
            strips.append(source)
        elif left == source:
            strips.append(drain_of[gate])
        elif left == drain_of[gate]:
            strips.append(source)
        else:
            raise SitlatchError(f"gate '{gate}' after strip '{left}': its drain or the source must be on its left")
    return strips


@dataclass(frozen=True)
class _RowSpec:
    """A mos_row's arguments after the checks, lengths in nm."""

    flavour: str
    wf: int
    l_nm: int
    source: str
    levels: dict[str, int]
    full: frozenset[str]
    cross: tuple[str, str] | None
    gate_nets: set[str]
    drain_nets: set[str]
    gate_cross: tuple[str, str] | None = None

    def gate_level(self, net: str, x: int, cx: int) -> int:
        """The level of a gate net's bar over a finger whose centre is at x."""
        if self.gate_cross and net in self.gate_cross and x > cx:
            return 3 - self.levels[net]
        return self.levels[net]


@dataclass(frozen=True)
class _Fingers:
    """A row's diffusions, gates and strips left to right, nm."""

    diffs: list[db.Box]
    gate_x: list[int]
    gate_net: list[str]
    strip_net: list[str]
    m1_x: list[tuple[int, int]]  # each strip's met1


@dataclass(frozen=True)
class _Bars:
    """Where a row's bars run, nm: the source's bus, the gate levels beyond it and the drain levels."""

    x1: int  # ends of the bus and of a bar along the whole row
    x2: int
    s_bus: db.Box
    gate_y: dict[int, int]
    drain_y: dict[int, int]

    def drain(self, level: int, x1: int, x2: int) -> db.Box:
        y = self.drain_y[level]
        return db.Box(x1, y - BUS_NM // 2, x2, y + BUS_NM // 2)


_Piece = tuple[str, int, db.Box]  # a drain bar: net, level, box


def _span(xs: list[tuple[int, int]]) -> tuple[int, int]:
    return min(a for a, _ in xs), max(b for _, b in xs)


def _landing() -> tuple[int, int]:
    """A via1 landing on met1, width and height, nm: 0.26 x 0.32."""
    via = _nm("via.size")
    return via + 2 * _nm("met1.via_enc"), via + 2 * _nm("met1.via_enc_one")


def _check_row(flavour: str, w: float, l: float, segments: list[tuple[list[str], list[str]]], source: str,
               levels: dict[str, int], gate_side: str, full: frozenset[str],
               cross: tuple[str, str] | None) -> _RowSpec:
    fl = kit.flavour(flavour)
    if gate_side not in GATE_SIDES:
        raise SitlatchError(f"{flavour}: gate_side '{gate_side}'; one of {', '.join(GATE_SIDES)}")
    wf, l_nm = _on_grid(w, f"{flavour} finger w"), _on_grid(l, f"{flavour} l")
    if wf < round(fl.min_w * 1000) or l_nm < round(fl.min_l * 1000):
        raise SitlatchError(f"{flavour}: finger {w} x {l} um under the minimum {fl.min_w} x {fl.min_l} um")
    if not segments:
        raise SitlatchError(f"{flavour} row: no segment")
    gate_nets, drain_nets = set(), set()
    for strips, gates in segments:
        if not gates or len(strips) != len(gates) + 1:
            raise SitlatchError(f"{flavour} row: a segment of {len(gates)} gates needs {len(gates) + 1} strips, "
                                f"has {len(strips)}")
        gate_nets |= set(gates) - {source}
        drain_nets |= set(strips) - {source}
    if gate_nets & drain_nets:
        raise SitlatchError(f"{flavour} row: nets both gate and drain: {sorted(gate_nets & drain_nets)}")
    for net in gate_nets | drain_nets:
        if levels.get(net) not in (1, 2):
            raise SitlatchError(f"{flavour} row: net '{net}' needs level 1 or 2, has {levels.get(net)!r}")
    return _RowSpec(flavour, wf, l_nm, source, levels, full, cross, gate_nets, drain_nets)


def _lay_fingers(pen: _Pen, spec: _RowSpec, segments: list[tuple[list[str], list[str]]], strips: _Strips) -> _Fingers:
    """Each segment's diffusion, segments diff.space apart, and its strips."""
    con, to_gate = _nm("licon.size"), _nm("licon.poly_space")
    sd_out, sd_in = _gate_spacing()
    pitch = spec.l_nm + sd_in
    diffs, gate_x, gate_net, strip_x, strip_net = [], [], [], [], []
    x0 = 0
    for nets, gates in segments:
        n = len(gates)
        dw = 2 * sd_out + n * spec.l_nm + (n - 1) * sd_in
        diffs.append(pen.box("diff.drawing", x0, 0, x0 + dw, spec.wf))
        for i, net in enumerate(gates):
            gate_x.append(x0 + sd_out + i * pitch)
            gate_net.append(net)
        for j, net in enumerate(nets):
            strip_x.append(x0 + sd_out - to_gate - con + j * pitch)
            strip_net.append(net)
        x0 += dw + _nm("diff.space")
    m1_x = [_draw_strip(pen, x, strips) for x in strip_x]
    return _Fingers(diffs, gate_x, gate_net, strip_net, m1_x)


def _bars(fingers: _Fingers, strips: _Strips, reach: float) -> _Bars:
    m1_space = _nm("met1.space")
    r = _on_grid(reach, "bar reach")
    x1, x2 = fingers.m1_x[0][0] - r, fingers.m1_x[-1][1] + r
    s_bus = db.Box(x1, strips.m1_y1 - m1_space - BUS_NM, x2, strips.m1_y1 - m1_space)
    gate_y = {1: s_bus.bottom - m1_space - BUS_NM // 2}
    gate_y[2] = gate_y[1] - LEVEL_GAP
    drain_y = {1: strips.m1_y2 + m1_space + BUS_NM // 2}
    drain_y[2] = drain_y[1] + LEVEL_GAP
    return _Bars(x1, x2, s_bus, gate_y, drain_y)


def _crossing(pen: _Pen, spec: _RowSpec, fingers: _Fingers, bars: _Bars, cx: int,
              grow: int) -> tuple[list[_Piece], db.Box]:
    """Draws X's met1 jog and Y's met2 bridge at cx, and returns the two drains' bars and the bridge."""
    X, Y = spec.cross
    flavour, m1_x, strip_net = spec.flavour, fingers.m1_x, fingers.strip_net
    if (spec.levels.get(X), spec.levels.get(Y)) != (2, 1):
        raise SitlatchError(f"{flavour} row: a crossing needs {X} on level 2 and {Y} on level 1")
    via, m1_space = _nm("via.size"), _nm("met1.space")
    land_w, land_h = _landing()
    jog, y_end = land_w // 2, land_w // 2 + m1_space  # X's jog half width, Y's bars' ends from cx
    via_x = y_end + _nm("met1.via_enc_one") + via // 2  # Y's vias this far either side
    bridge = via_x + land_w // 2
    for j, net in enumerate(strip_net):
        xc = (m1_x[j][0] + m1_x[j][1]) // 2
        if net == X and xc <= cx and cx - xc < bridge + m1_space + land_w // 2:
            raise SitlatchError(f"{flavour} row: a strip of {X} at {xc} nm stands where {Y} crosses at {cx} nm")
        if net == Y and abs(xc - cx) < jog + m1_space + (m1_x[j][1] - m1_x[j][0]) // 2:
            raise SitlatchError(f"{flavour} row: a strip of {Y} at {xc} nm stands where {X} crosses at {cx} nm")
    own = {n: [m1_x[j] for j, s in enumerate(strip_net) if s == n] for n in (X, Y)}
    left = {n: [m for m in own[n] if m[1] <= cx] for n in (X, Y)}
    right = {n: [m for m in own[n] if m[0] >= cx] for n in (X, Y)}

    def lo(n: str) -> int:
        return bars.x1 if n in spec.full or not left[n] else min(m[0] for m in left[n]) - grow

    def hi(n: str) -> int:
        return bars.x2 if n in spec.full or not right[n] else max(m[1] for m in right[n]) + grow

    pieces = [(X, 2, bars.drain(2, min(lo(X), cx - bridge), cx + jog)),
              (X, 1, bars.drain(1, cx - jog, max(hi(X), cx + bridge))),
              (Y, 1, bars.drain(1, min(lo(Y), cx - bridge), cx - y_end)),
              (Y, 2, bars.drain(2, cx + y_end, max(hi(Y), cx + bridge)))]
    pen.box("met1.drawing", cx - jog, bars.drain_y[1] - BUS_NM // 2, cx + jog, bars.drain_y[2] + BUS_NM // 2)
    for vx, vy in ((cx - via_x, bars.drain_y[1]), (cx + via_x, bars.drain_y[2])):
        pen.box("via.drawing", vx - via // 2, vy - via // 2, vx + via // 2, vy + via // 2)
    return pieces, pen.box("met2.drawing", cx - bridge, bars.drain_y[1] - land_h // 2, cx + bridge,
                           bars.drain_y[2] + land_h // 2)


def _drain_bars(pen: _Pen, spec: _RowSpec, fingers: _Fingers, bars: _Bars,
                cx: int) -> tuple[list[_Piece], list[db.Box]]:
    """Every drain's bars, drawn, and the row's met2 so far (a crossing's bridge)."""
    m1_x, m1_space = fingers.m1_x, _nm("met1.space")
    grow = _nm("via.size") // 2 + _nm("met1.via_enc_one") - (m1_x[0][1] - m1_x[0][0]) // 2  # past the end strip's via
    pieces: list[_Piece] = []
    keepout: list[db.Box] = []
    if spec.cross:
        pieces, bridge = _crossing(pen, spec, fingers, bars, cx, grow)
        keepout.append(bridge)
    for net in sorted(spec.drain_nets - set(spec.cross or ()), key=lambda n: (spec.levels[n], n)):
        mine = [m1_x[j] for j, s in enumerate(fingers.strip_net) if s == net]
        x1, x2 = (bars.x1, bars.x2) if net in spec.full else _span(mine)
        pieces.append((net, spec.levels[net], bars.drain(spec.levels[net], min(x1, x1 - grow), x2 + grow)))
    for i, (net, level, bar) in enumerate(pieces):
        for other, other_level, other_bar in pieces[:i]:
            if other != net and other_level == level and other_bar.enlarged(m1_space, 0).overlaps(bar):
                raise SitlatchError(f"{spec.flavour} row: drain bars of {other} and {net} overlap on level {level}")
        pen.box("met1.drawing", bar.left, bar.bottom, bar.right, bar.top)
    return pieces, keepout


def _rise_strips(pen: _Pen, spec: _RowSpec, fingers: _Fingers, strips: _Strips, bars: _Bars,
                 pieces: list[_Piece], keepout: list[db.Box], cx: int) -> None:
    """The source's strips down to its bus and the others up to their bars. A strip under another net's bar
    rises over it on a met2 jumper."""
    cross, m1_space = spec.cross, _nm("met1.space")
    via = _nm("via.size")
    land_w, land_h = _landing()
    for (x1, x2), net in zip(fingers.m1_x, fingers.strip_net):
        if net == spec.source:
            pen.box("met1.drawing", x1, bars.s_bus.bottom, x2, strips.m1_y2)
            continue
        xc = (x1 + x2) // 2
        level = spec.levels[net] if not (cross and net in cross and xc > cx) else 3 - spec.levels[net]
        bar = next(b for n, lv, b in pieces if n == net and lv == level and b.left <= xc <= b.right)
        under = [b for n, lv, b in pieces
                 if n != net and lv < level and b.left - m1_space < x2 and x1 < b.right + m1_space]
        if not under:
            pen.box("met1.drawing", x1, strips.m1_y1, x2, bar.top)
            continue

        # jumper: met1 landing at the strip's top, via1, met2 over the lower bar, via1 on its own bar
        pen.box("met1.drawing", x1, strips.m1_y1, x2, strips.m1_y2)
        pen.box("met1.drawing", xc - land_w // 2, strips.m1_y2 - land_h, xc + land_w // 2, strips.m1_y2)
        vy1, vy2 = strips.m1_y2 - land_h // 2, bar.center().y
        jumper = db.Box(xc - land_w // 2, vy1 - land_h // 2, xc + land_w // 2, vy2 + land_h // 2)

        # a jumper of Y within met2 space of Y's bridge joins it and reaches Y's far bar through the bridge's via
        on_bridge = bool(cross and net == cross[1] and keepout
                         and jumper.enlarged(_nm("met2.space"), 0).touches(keepout[0]))
        if on_bridge:
            b = keepout[0]
            jumper = db.Box(min(jumper.left, b.right), jumper.bottom, max(jumper.right, b.left), jumper.top) \
                if not jumper.overlaps(b) else jumper
        for vy in (vy1,) if on_bridge else (vy1, vy2):
            pen.box("via.drawing", xc - via // 2, vy - via // 2, xc + via // 2, vy + via // 2)
        keepout.append(pen.box("met2.drawing", jumper.left, jumper.bottom, jumper.right, jumper.top))


def _gate_fingers(pen: _Pen, spec: _RowSpec, fingers: _Fingers, strips: _Strips,
                  bars: _Bars, cx: int) -> tuple[list[tuple[str, db.Box]], list[db.Box]]:
    """Draws each finger from past the far side of the diffusion to its own bar's poly, or a dummy's to a pad
    under the source's bus that is contacted and tied to the bus. Returns the gates and the poly contacts."""
    con, mcon = _nm("licon.size"), _nm("mcon.size")
    li_enc, poly_enc_one = _nm("li.licon_enc_one"), _nm("licon.poly_enc_one")
    l_nm, wf, ext = spec.l_nm, spec.wf, _nm("poly.ext_diff")
    half_pc = con // 2 + _nm("licon.poly_enc")  # poly bar half height
    dummy_pc_top = -_nm("licon.poly_diff_space")
    if kit.flavour(spec.flavour).is_p:  # licon.9: clear of the psdm over the diffusion
        dummy_pc_top = min(dummy_pc_top, -(_nm("implant.diff_enc") + _nm("licon.psdm_space")))
    gates: list[tuple[str, db.Box]] = []
    contacts: list[db.Box] = []
    for x, net in zip(fingers.gate_x, fingers.gate_net):
        gates.append((net, db.Box(x, 0, x + l_nm, wf)))
        if net != spec.source:
            pen.box("poly.drawing", x, bars.gate_y[spec.gate_level(net, x + l_nm // 2, cx)], x + l_nm, wf + ext)
            continue
        cy_l = min(bars.s_bus.center().y, dummy_pc_top - con // 2)
        cy_m = bars.s_bus.center().y
        xc = x + l_nm // 2
        pad = max(l_nm, con + 2 * poly_enc_one)
        pen.box("poly.drawing", xc - pad // 2, cy_l - half_pc, xc + pad // 2, cy_l + half_pc)
        pen.box("poly.drawing", x, cy_l, x + l_nm, wf + ext)
        contacts.append(pen.box("licon1.drawing", xc - con // 2, cy_l - con // 2, xc + con // 2, cy_l + con // 2))
        li = db.Box(xc - con // 2 - li_enc, min(cy_l, cy_m) - con // 2,
                    xc + con // 2 + li_enc, max(cy_l, cy_m) + con // 2)
        if strips.li_y1 - li.top < _nm("li.space"):
            raise SitlatchError(f"{spec.flavour} row: a dummy's gate contact comes within li space of the strips")
        pen.box("li1.drawing", li.left, li.bottom, li.right, li.top)
        pen.box("mcon.drawing", xc - mcon // 2, cy_m - mcon // 2, xc + mcon // 2, cy_m + mcon // 2)
    return gates, contacts


def _runs(indices: list[int], gate_net: list[str], source: str) -> list[list[int]]:
    """Neighbouring fingers of one net with no other device's finger between. A poly bar spans one run only, so
    that no bar of one level lies over another's: the levels are closer than two poly bars and a space."""
    runs, run = [], [indices[0]]
    for a, b in zip(indices, indices[1:]):
        if any(gate_net[k] != source for k in range(a + 1, b)):
            runs.append(run)
            run = [b]
        else:
            run.append(b)
    runs.append(run)
    return runs


def _gate_bars(pen: _Pen, spec: _RowSpec, l: float, fingers: _Fingers, bars: _Bars,
               terminals: dict[str, list[db.Box]], contacts: list[db.Box], cx: int) -> list[db.Box]:
    """Each gate net's poly bars over its runs, contacted to li and up to its met1 bar. With gate_cross = (X, Y)
    each of the two has one bar a half and they change levels at cx, X by a met1 jog and Y by a met2 bridge
    over it, as the drains do. Returns the bridge (the row's met2), if any."""
    con, con_space = _nm("licon.size"), _nm("licon.space")
    mcon, mcon_space = _nm("mcon.size"), _nm("mcon.space")
    li_enc, m1_enc_one, m1_space = _nm("li.licon_enc_one"), _nm("met1.mcon_enc_one"), _nm("met1.space")
    poly_enc_one = _nm("licon.poly_enc_one")
    half_pc = con // 2 + _nm("licon.poly_enc")
    _, sd_in = _gate_spacing()
    gate_x, l_nm = fingers.gate_x, spec.l_nm
    via, (land_w, land_h) = _nm("via.size"), _landing()
    jog, y_end = land_w // 2, land_w // 2 + m1_space
    via_x = y_end + _nm("met1.via_enc_one") + via // 2
    drawn: list[tuple[str, int, db.Box]] = []
    for net in sorted(spec.gate_nets, key=lambda n: (spec.levels[n], n)):
        mine = [i for i, n in enumerate(fingers.gate_net) if n == net]
        crossed = bool(spec.gate_cross and net in spec.gate_cross)
        parts = [mine]
        if crossed:
            parts = [[i for i in mine if gate_x[i] + l_nm // 2 < cx], [i for i in mine if gate_x[i] + l_nm // 2 > cx]]
        for side, part in enumerate(parts):
            if not part:
                raise SitlatchError(f"{spec.flavour} row: gate {net} has no finger on one side of its crossing")
            level = spec.gate_level(net, gate_x[part[0]] + l_nm // 2, cx)
            runs = _runs(part, fingers.gate_net, spec.source)
            y = bars.gate_y[level]
            cut_x = []
            for run in runs:
                bx1, bx2 = gate_x[run[0]], gate_x[run[-1]] + l_nm
                pad = max(0, _grid_up((con + 2 * poly_enc_one - (bx2 - bx1)) / 2))
                if pad and sd_in - pad < _nm("poly.space") and len(gate_x) > 1:
                    raise SitlatchError(f"{spec.flavour} row: l = {l} um needs a poly pad that comes within poly space "
                                        f"of the next finger; a row of separately contacted gates needs l >= "
                                        f"{(con + 2 * poly_enc_one) / 1000} um")
                bx1, bx2 = bx1 - pad, bx2 + pad
                pen.box("poly.drawing", bx1, y - half_pc, bx2, y + half_pc)
                for x in _fit(bx1 + poly_enc_one, bx2 - poly_enc_one, con, con_space):
                    contacts.append(pen.box("licon1.drawing", x, y - con // 2, x + con, y + con // 2))
                    cut_x.append(x)
            x1 = min(gate_x[r[0]] for r in runs)
            x2 = max(gate_x[r[-1]] + l_nm for r in runs)
            li_x1, li_x2 = min(cut_x) - li_enc, max(cut_x) + con + li_enc
            pen.box("li1.drawing", li_x1, y - con // 2, li_x2, y + con // 2)
            if net in spec.full:
                x1, x2 = min(x1, bars.x1), max(x2, bars.x2)
            b1, b2 = min(li_x1, x1), max(li_x2, x2)
            if crossed:
                first = net == spec.gate_cross[0]
                if side == 0:
                    b2 = cx + jog if first else cx - y_end
                else:
                    b1 = cx - jog if first else cx + y_end
            mcon_x = _fit(max(li_x1, b1) + m1_enc_one, min(li_x2, b2) - m1_enc_one, mcon, mcon_space)
            if not mcon_x:
                raise SitlatchError(f"{spec.flavour} row: no room for a contact on the bar of gate {net}")
            pen.cuts("mcon.drawing", mcon_x, [y - mcon // 2], mcon)
            bar = pen.box("met1.drawing", b1, y - BUS_NM // 2, b2, y + BUS_NM // 2)
            for other_net, other_level, other in drawn:
                if other_net != net and other_level == level and other.enlarged(m1_space, 0).overlaps(bar):
                    raise SitlatchError(f"{spec.flavour} row: gate bars of {other_net} and {net} overlap "
                                        f"on level {level}")
            drawn.append((net, level, bar))
            terminals[net] = terminals.get(net, []) + [bar] if crossed else [bar]
    if not spec.gate_cross:
        return []

    # X's jog between the levels at cx, Y's bridge over it
    y_near, y_far = bars.gate_y[1], bars.gate_y[2]
    pen.box("met1.drawing", cx - jog, min(y_near, y_far) - BUS_NM // 2, cx + jog, max(y_near, y_far) + BUS_NM // 2)
    left_y = bars.gate_y[spec.levels[spec.gate_cross[1]]]
    right_y = bars.gate_y[3 - spec.levels[spec.gate_cross[1]]]
    for vx, vy in ((cx - via_x, left_y), (cx + via_x, right_y)):
        pen.box("via.drawing", vx - via // 2, vy - via // 2, vx + via // 2, vy + via // 2)
    bridge = via_x + land_w // 2
    return [pen.box("met2.drawing", cx - bridge, min(y_near, y_far) - land_h // 2, cx + bridge,
                    max(y_near, y_far) + land_h // 2)]


def _bounds(boxes: list[db.Box]) -> db.Box:
    out = db.Box()
    for box in boxes:
        out += box
    return out


def mos_row(
    layout: db.Layout,
    flavour: str,
    w: float,
    l: float,
    segments: list[tuple[list[str], list[str]]],
    source: str,
    levels: dict[str, int],
    gate_side: str = "bottom",
    name: str | None = None,
    full: frozenset[str] = frozenset(),
    reach: float = 0.0,
    cross: tuple[str, str] | None = None,
    cross_at: float | None = None,
    gate_cross: tuple[str, str] | None = None,
) -> Row:
    """Fingers of w x l um on one diffusion a segment, segments diff.space apart. Each segment is (strips, gates):
    the net of each source/drain strip (one more than gates) and of each gate. The source's strips drop to its bus
    on the gate side; every other strip net rises to its bar on the far side, level 1 next to the diffusion, 2
    beyond (levels[net]); a level-2 strip under a level-1 bar rises over it on a met2 jumper. Every gate net has a
    bar on the gate side beyond the source's bus, level 1 or 2 (levels[net]): its fingers run under the nearer
    bar, uncontacted, to their own. A net in full has its bar along the whole row, not only over its own
    strips or fingers, and reach um past it at both ends (as has the source's bus). cross = (X, Y), two drain
    nets on levels 2 and 1: right of x = cross_at (default: the row's centre) they change levels (X 1, Y 2), X by
    a met1 jog at cross_at and Y by a met2 bridge over it, so that each has the far bar over one half of the row
    and the near bar over the other; refused where a drain strip stands too near cross_at for it. A gate on the
    source net is a dummy: contacted under the source's bus and tied to it, so it is shorted (gate, drain and
    source one net). Body not tied.

        D2 bar   met1 =====================      (gate_side "bottom"; "top" mirrors about the diffusion)
        D1 bar   met1      ==========
        diff     | s D s A d A s B d B s ...
        S bus    met1 =====================      dummies' poly contacted here
        G1 bar   met1      ==========
        G2 bar   met1 =====================
    """
    spec = _check_row(flavour, w, l, segments, source, levels, gate_side, full, cross)
    if gate_cross:
        X, Y = gate_cross
        if not {X, Y} <= spec.gate_nets or (levels[X], levels[Y]) != (2, 1):
            raise SitlatchError(f"{flavour} row: a gate crossing needs gates {X} on level 2 and {Y} on level 1")
        spec = dataclasses.replace(spec, gate_cross=gate_cross)
    pen = _Pen(layout, _name(f"{flavour}_row_w{_fmt(w)}_l{_fmt(l)}", name))
    strips = _strips(flavour, spec.wf)
    fingers = _lay_fingers(pen, spec, segments, strips)
    bars = _bars(fingers, strips, reach)
    bus = bars.s_bus
    terminals: dict[str, list[db.Box]] = {source: [pen.box("met1.drawing", bus.left, bus.bottom, bus.right, bus.top)]}

    cx = 0
    if cross and cross_at is not None:
        cx = _on_grid(cross_at, "cross x")
    elif cross or gate_cross:
        cx = (fingers.diffs[0].left + fingers.diffs[-1].right) // 2
    pieces, keepout = _drain_bars(pen, spec, fingers, bars, cx)
    for net, _, bar in pieces:
        terminals.setdefault(net, []).append(bar)
    _rise_strips(pen, spec, fingers, strips, bars, pieces, keepout, cx)

    gates, contacts = _gate_fingers(pen, spec, fingers, strips, bars, cx)
    keepout += _gate_bars(pen, spec, l, fingers, bars, terminals, contacts, cx)
    if contacts:  # one npc over every poly contact: the levels are closer than npc's space
        npc = _grow(_bounds(contacts), _nm("licon.npc_enc"))
        pen.box("npc.drawing", npc.left, npc.bottom, npc.right, npc.top)
    _implants(pen, flavour, _bounds(fingers.diffs))

    flip = _flip(pen, gate_side, spec.wf)
    return Row(
        cell=pen.cell,
        terminals={k: [_um(flip * b) for b in v] for k, v in terminals.items()},
        bbox=pen.cell.dbbox(),
        flavour=flavour,
        w=spec.wf / 1000,
        l=spec.l_nm / 1000,
        gate_side=gate_side,
        gates=tuple((net, _um(flip * b)) for net, b in gates),
        diffs=tuple(_um(flip * d) for d in fingers.diffs),
        keepout_m2=tuple(_um(flip * k) for k in keepout),
        levels=dict(levels),
        d_level_y={k: (flip * db.Point(0, y)).y / 1000 for k, y in bars.drain_y.items()},
    )


def tap_ring(
    layout: db.Layout, kind: str, inner_box: db.DBox, width: float = 0.29, open_side: str | None = None,
    reach: float = 0.0, name: str | None = None,
) -> Prim:
    """A ring of tap (licon and li all round, no met1, so that met1 bars and lines may cross over it) around
    inner_box (um, parent coordinates). With open_side ("bottom" or "top") that side is left out and the two
    sides next to it run reach um past the inner box, into a tap strip that closes the ring there (the strip's
    tap and li merge with the ring's). An 'n' ring draws nwell over itself and its inside. Terminal 'b': the
    sides' li."""
    implant, in_well = _tap_layers(kind)
    if open_side not in (None, "bottom", "top"):
        raise SitlatchError(f"tap ring open side '{open_side}': 'bottom', 'top' or none")
    x1, y1 = _on_grid(inner_box.left, "ring inner x"), _on_grid(inner_box.bottom, "ring inner y")
    x2, y2 = _on_grid(inner_box.right, "ring inner x"), _on_grid(inner_box.top, "ring inner y")
    t, r = _on_grid(width, "ring width"), _on_grid(reach, "ring reach")
    con, con_space = _nm("licon.size"), _nm("licon.space")
    enc, enc_one = _nm("licon.diff_enc_one"), _nm("licon.tap_enc_one")
    if t < con + 2 * enc:
        raise SitlatchError(f"{kind} tap ring width {width} um: at least {(con + 2 * enc) / 1000} um")
    ox1, oy1, ox2, oy2 = x1 - t, y1 - t, x2 + t, y2 + t
    lo = y1 - r if open_side == "bottom" else oy1
    hi = y2 + r if open_side == "top" else oy2
    sides = {"left": db.Box(ox1, lo, x1, hi), "right": db.Box(x2, lo, ox2, hi)}
    if open_side != "bottom":
        sides["bottom"] = db.Box(x1, oy1, x2, y1)
    if open_side != "top":
        sides["top"] = db.Box(x1, y2, x2, oy2)
    pen = _Pen(layout, _name(f"{kind}tapring", name))
    lx = _fit(enc, t - enc, con, con_space)
    li = []
    for side, box in sides.items():
        pen.box("tap.drawing", box.left, box.bottom, box.right, box.top)
        li.append(pen.box("li1.drawing", box.left, box.bottom, box.right, box.top))
        imp = _grow(box, _nm("implant.diff_enc"))
        pen.box(implant, imp.left, imp.bottom, imp.right, imp.top)
        if side in ("left", "right"):  # cuts only along the inner box's height, clear of the strip and the corners
            xs = [box.left + v for v in lx]
            ys = _fit(y1 + con_space - enc, y2 - con_space + enc, con, con_space)
        else:
            xs = _fit(x1 + con_space - enc, x2 - con_space + enc, con, con_space)
            ys = [box.bottom + v for v in lx]
        if not (xs and ys):
            raise SitlatchError(f"{kind} tap ring around {inner_box}: its {side} side holds no contact")
        pen.cuts("licon1.drawing", xs, ys, con)
    if in_well:
        _well(pen, _grow(db.Box(ox1, lo, ox2, hi), _nm("nwell.tap_enc")))
    return Prim(pen.cell, {"b": [_um(b) for b in li]}, pen.cell.dbbox())
