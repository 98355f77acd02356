"""Layout primitives of sky130A drawn with klayout.db: MOS devices, taps, guard rings, via stacks.

Every shape comes from the kit's layer numbers and the rules in sitlatch.kit.RULES; nothing is taken
from a kit PCell or cell. Geometry is worked in integer nanometres on the 5 nm grid; the returned
terminal boxes are in um, in the primitive's own cell coordinates.

A MOS device (gate contact on the bottom side; gate_side="top" mirrors it about the diffusion):

    D bus    met1 ===========================   drain strips rise into it
    diff     | s | g | d | g | s |              every strip: licon, li, mcon, met1
    S bus    met1 ===========================   source strips drop into it
    G bar    met1 ===========================   mcon on li over the poly bar (licon under npc)

The body is not tied inside the device: a tap or guard ring is placed beside it.
"""

from __future__ import annotations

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


def mos(
    layout: db.Layout,
    flavour: str,
    w: float,
    l: float,
    nf: int = 1,
    name: str | None = None,
    gate_side: str = "bottom",
) -> Mos:
    """A MOS device of total width w um (w/nf a finger), gate length l um, nf fingers; body not tied."""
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
    to_gate = _nm("licon.poly_space")
    li_enc = _nm("li.licon_enc_one")
    m1_enc, m1_enc_one = _nm("met1.mcon_enc"), _nm("met1.mcon_enc_one")
    m1_space = _nm("met1.space")

    # Along x: outer source/drain strips, gates, inner strips.
    sd_out = max(to_gate + con + _nm("licon.diff_enc_one"), _nm("diff.ext_poly"))
    sd_in = max(2 * to_gate + con, _nm("poly.space"))
    pitch = l_nm + sd_in
    gate_x = [sd_out + i * pitch for i in range(nf)]
    diff_w = 2 * sd_out + nf * l_nm + (nf - 1) * sd_in
    diff = pen.box("diff.drawing", 0, 0, diff_w, wf)

    # Source/drain strips: licon column, li over it, mcon column, met1 over that.
    licon_ys = _fit(_nm("licon.diff_enc"), wf - _nm("licon.diff_enc"), con, con_space)
    if not licon_ys:
        raise SitlatchError(f"{flavour}: finger width {wf / 1000} um holds no contact")
    li_y1, li_y2 = licon_ys[0] - li_enc, licon_ys[-1] + con + li_enc
    short = _grid_up(kit.rule("li.area") * 1e6 / con) - (li_y2 - li_y1)
    if short > 0:  # li.6: lengthen the strip both ways
        li_y1, li_y2 = li_y1 - _grid_up(short / 2), li_y2 + _grid_up(short / 2)
    mcon_ys = _fit(li_y1, li_y2, mcon, mcon_space)
    m1_y1, m1_y2 = mcon_ys[0] - m1_enc_one, mcon_ys[-1] + mcon + m1_enc_one
    strips = []
    for j in range(nf + 1):
        x = sd_out - to_gate - con + j * pitch
        pen.cuts("licon1.drawing", [x], licon_ys, con)
        pen.box("li1.drawing", x, li_y1, x + con, li_y2)
        mx = x + (con - mcon) // 2
        pen.cuts("mcon.drawing", [mx], mcon_ys, mcon)
        strips.append((mx - m1_enc, mx + mcon + m1_enc))
    left, right = strips[0][0], strips[-1][1]
    d_bus = db.Box(left, m1_y2 + m1_space, right, m1_y2 + m1_space + BUS_NM)
    s_bus = db.Box(left, m1_y1 - m1_space - BUS_NM, right, m1_y1 - m1_space)
    terminals: dict[str, list[db.Box]] = {"d": [d_bus], "s": [s_bus], "g": []}
    for j, (x1, x2) in enumerate(strips):
        if j % 2:
            terminals["d"].append(pen.box("met1.drawing", x1, m1_y1, x2, d_bus.top))
        else:
            terminals["s"].append(pen.box("met1.drawing", x1, s_bus.bottom, x2, m1_y2))
    pen.box("met1.drawing", d_bus.left, d_bus.bottom, d_bus.right, d_bus.top)
    pen.box("met1.drawing", s_bus.left, s_bus.bottom, s_bus.right, s_bus.top)

    # Gate: fingers down to a poly bar, contacted (licon under npc) to an li bar, mcon up to the G bar.
    pc_top = min(-_nm("licon.poly_diff_space"), li_y1 - _nm("li.space"))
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

    # Implants, threshold adjust, well.
    imp = _grow(diff, _nm("implant.diff_enc"))
    pen.box("psdm.drawing" if fl.is_p else "nsdm.drawing", imp.left, imp.bottom, imp.right, imp.top)
    if fl.implant:
        vt = _grow(diff, _nm(f"{fl.implant}.gate_enc"))
        pen.box(f"{fl.implant}.drawing", vt.left, vt.bottom, vt.right, vt.top)
    well = None
    if fl.is_p:
        well = _grow(diff, _nm("nwell.pdiff_enc")) + pen.cell.bbox()
        pen.box("nwell.drawing", well.left, well.bottom, well.right, well.top)

    flip = db.Trans(db.Trans.M0, db.Vector(0, wf)) if gate_side == "top" else db.Trans()
    if gate_side == "top":
        pen.cell.transform(flip)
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
    # Cuts of the long sides stop clear of the corners; the short sides' start a cut's space past them.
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


# Cut between a metal and the next one up: (cut layer, size, space, enclosure below, enclosure above), nm.
def _cut_rules(lower: str) -> tuple[str, int, int, int, int]:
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
