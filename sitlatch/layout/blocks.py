from __future__ import annotations

import dataclasses
import itertools
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from sitlatch import SitlatchError, kit, topologies
from sitlatch.design import Design, Device
from sitlatch.layout import devices, place as matched

SUPPLY = {"n": "vss", "p": "vdd"}
TERMINALS = ("g", "s", "d")  # the terminals that get a column


def _nm(rule: str) -> int:
    return round(kit.rule(rule) * 1000)


# dimensions, nm
# EDGE is a row's first slot from the block's edge. The NMOS margin is the wider because it holds the shields'
# vss columns (met2, at SHIELD_X), which stop below the PMOS row.
EDGE = {"n": 900, "p": 500}
COL_W = 300  # met2 column width: via1 (150) and via2 (200) enclosed
M4_W = 400  # met4 column width: via3 (200) enclosed by 65 and more
STACK_W, STACK_H = 400, 600  # met2-met4 stack: met3 and met4 minimum area 0.24 um2
VIA_END = 200  # a column runs this far past the centre of its end via
COL_MARGIN = _nm("via.size") // 2 + _nm("met1.via_enc_one")  # a column's centre to the end of its bus: 160
PITCH = {  # centre to centre of neighbouring columns: "m2" a met2 column, "stack" a stack with its met4 column
    ("m2", "m2"): COL_W + _nm("met2.space"),
    ("m2", "stack"): (COL_W + STACK_W) // 2 + _nm("met2.space"),
    ("stack", "m2"): (COL_W + STACK_W) // 2 + _nm("met2.space"),
    ("stack", "stack"): max(STACK_W, M4_W) + max(_nm("met3.space"), _nm("met4.space")),
}
SLOT_GAP = _nm("met1.space")  # slot to the next: the buses' met1; diffusions are further apart
IMPLANT_SPACE = _nm("lvtn.space")  # lvtn.2; hvtp.2 is the same 0.38 um
LVT_HVT_SPACE = 740  # Magic's lvtn.9: lvtn to hvtp (not in sitlatch.kit.RULES)
LINE_H = _nm("via.size") + 2 * _nm("met1.via_enc")  # met1 line of a row's own net: 260
LINE_PITCH = LINE_H + _nm("met1.space")
TRACK_H = 340  # met3 track height: via2 (200) enclosed by 65 and more
TRACK_PITCH = TRACK_H + _nm("met3.space")
STRIP_H = 500  # tap strip height
STRIP_X = 300  # tap strip ends from the block's edges
STRIP_GAP = _nm("met1.space")  # tap strip to the row's gate bars
PORT_W = 500  # port pin length at the end of a track
SHIELD_X = 600  # the shields' vss column, from each edge
JOG_W = 400  # met3 jog of a pair's first net at the axis
BRIDGE_X = 750  # met4 bridge of a pair's second net: its vias this far either side of the axis
BRIDGE_CLEAR = BRIDGE_X + M4_W + _nm("met4.space")  # axis to a PMOS met4 column that passes a bridge
BUS_NM = devices.BUS_NM


@dataclass
class Placed:
    device: Device
    kind: str  # "n" or "p"
    mos: devices.Mos
    trans: db.Trans  # placement of the device cell, nm
    slot: tuple[int, int]  # x range of the slot, nm
    columns: dict[str, int]  # terminal -> column x, nm
    member: str = ""  # "a" or "b" for a member of a matched group (the group's cell is drawn once, with "a")

    def bus(self, terminal: str) -> db.Box:
        """The terminal's met1 bus in block coordinates, nm."""
        if self.member:
            return self.trans * _box_nm(self.mos.group.pin(self.member, terminal))
        return self.trans * _box_nm(self.mos.pin(terminal))


class _GroupHalf:
    """A matched group (sitlatch.layout.place.Group) seen by the row as its innermost slot: the left half, from
    the ring's implant edge to the axis. bbox is its core: from the gate side's last bar to the bar next to the
    diffusion on the far side (the far side's second level and the ring may reach past a row's top into the
    space of its lines, which the lines then leave free over the group)."""

    def __init__(self, group: matched.Group) -> None:
        self.group = group
        row = group.row
        y1 = row.d_level_y[1]
        self.near = db.DBox(group.centre - 0.1, y1 - BUS_NM / 2000, group.centre, y1 + BUS_NM / 2000)
        if group.kind == "n":
            bottom, top = row.bbox.bottom, self.near.top
        else:
            bottom, top = self.near.bottom, row.bbox.top
        self.bbox = db.DBox(group.centre - group.half_width, bottom, group.centre, top)
        self.cell = row.cell
        self.fits: list[_Fit] = []  # its column orders (row_cells sets them)

    def pin(self, terminal: str) -> db.DBox:
        """Where a terminal's column lands, for the row's heights: A's bar, but a drain stack stands on B's bar's
        level (next to the diffusion) and reaches A's farther bar with met2."""
        return self.near if terminal == "d" else self.group.pin("a", terminal)

    def far_bars(self) -> list[db.DBox]:
        """The drain bars on the far level (in the row cell's frame), which lie past the core."""
        y2 = self.group.row.d_level_y[2]
        return [b for net in (self.group.a.d, self.group.b.d) for b in self.group.row.terminals[net]
                if abs(b.center().y - y2) < 1e-6]


def _box_nm(box: db.DBox) -> db.Box:
    return db.Box(*(round(v * 1000) for v in (box.left, box.bottom, box.right, box.top)))


def _snap(value: float) -> int:
    grid = round(kit.GRID_UM * 1000)
    return int(round(value / grid)) * grid


def _snap_up(value: float) -> int:
    grid = round(kit.GRID_UM * 1000)
    return -int(-value // grid) * grid


def _kind(dev: Device) -> str:
    return "p" if kit.flavour(dev.flavour).is_p else "n"


class _Block:
    def __init__(self, design: Design, parent: _Block | None = None, trans: db.Trans | None = None,
                 pins: set[str] | None = None, tier: str = "") -> None:
        self.design = design
        self.cell_name = f"{design.name}_{tier}" if tier else design.name  # prefix of the tier's own cells
        if parent is None:
            self.layout = db.Layout()
            self.layout.dbu = 0.001
            self.top = self.layout.create_cell(design.name)
        else:
            self.layout, self.top = parent.layout, parent.top
        self.trans = trans or db.Trans()
        self.pins = set(design.ports) | set(SUPPLY.values()) if pins is None else pins

    def shape(self, layer: str, box: db.Box) -> None:
        self.top.shapes(self.layout.layer(*kit.layer(layer))).insert(self.trans * box)

    def path(self, layer: str, path: db.Path) -> None:
        self.top.shapes(self.layout.layer(*kit.layer(layer))).insert(path.transformed(self.trans))

    def cut(self, layer: str, x: int, y: int, size: int) -> None:
        h = size // 2
        self.shape(layer, db.Box(x - h, y - h, x - h + size, y - h + size))

    def insert(self, cell: db.Cell, trans: db.Trans) -> None:
        self.top.insert(db.CellInstArray(cell.cell_index(), self.trans * trans))

    def column(self, x: int, y1: int, y2: int) -> None:
        self.shape("met2.drawing", db.Box(x - COL_W // 2, min(y1, y2) - VIA_END, x + COL_W // 2, max(y1, y2) + VIA_END))

    def port(self, name: str, layer: str, at: db.Point, box: db.Box) -> None:
        if name not in self.pins:
            return
        self.shape(f"{layer}.pin", box)
        at = self.trans * at
        self.top.shapes(self.layout.layer(*kit.layer(f"{layer}.label"))).insert(db.Text(name, at.x, at.y))


def _half(dev: Device, side: str) -> Device:
    """One of the two parallel halves of a device split across the axis."""
    if dev.nf % 2 and dev.nf != 1:
        raise SitlatchError(f"{dev.name}: {dev.nf} fingers do not split in two halves")
    half = dataclasses.replace(dev, name=f"{dev.name}_{side}", w=round(dev.w / 2, 6), nf=max(1, dev.nf // 2))
    fl = kit.flavour(dev.flavour)
    steps = half.w / half.nf / kit.GRID_UM
    if abs(steps - round(steps)) > 1e-6:
        raise SitlatchError(f"{dev.name}: half of w = {dev.w} um, {half.w / half.nf} um a finger, is off the "
                            f"{kit.GRID_UM * 1000:g} nm grid; refused, not snapped")
    if half.w / half.nf < fl.min_w:
        raise SitlatchError(f"{dev.name}: half of w = {dev.w} um is under the {dev.flavour} minimum width")
    return half


def plan(design: Design) -> tuple[dict[str, list[tuple[Device, Device]]], dict[str, str]]:
    """Each row's (left, right) device pairs from the edge to the axis, and the net mirror map.
    Fails unless the plan names every device once, in its own row, with pairs of equal size and
    a mirror map that is consistent (a net's image's image is the net; supplies are their own)."""
    by_name = {dev.name: dev for dev in design.devices}
    rows_plan = topologies.of(design).rows
    seen: list[str] = []
    rows: dict[str, list[tuple[Device, Device]]] = {}
    mirror: dict[str, str] = {}

    def pair_nets(a: str, b: str, where: str) -> None:
        for x, y in ((a, b), (b, a)):
            if mirror.setdefault(x, y) != y:
                raise SitlatchError(f"{design.name}: {where} maps net {x} to {y}, elsewhere to {mirror[x]}")

    for kind in rows_plan:
        rows[kind] = []
        for i, entry in enumerate(rows_plan[kind]):
            if entry.endswith("/2"):
                names = [entry[:-2]]
            else:
                names = entry.split("|" if "|" in entry else ":")
                if len(names) != 2:
                    raise SitlatchError(f"{design.name}: placement entry '{entry}' is neither 'A:B', 'A|B' nor 'X/2'")
                if "|" in entry and i != len(rows_plan[kind]) - 1:
                    raise SitlatchError(f"{design.name}: matched pair {entry} must be its row's last entry (at the axis)")
            for name in names:
                if name not in by_name:
                    raise SitlatchError(f"{design.name}: placement names {name}, which {design.path} has not")
                if _kind(by_name[name]) != kind[0]:
                    raise SitlatchError(f"{design.name}: {name} ({by_name[name].flavour}) placed in the {kind[0]}MOS row")
                seen.append(name)
            if len(names) == 1:
                dev = by_name[names[0]]
                left, right = _half(dev, "a"), _half(dev, "b")
                for t in TERMINALS:
                    pair_nets(getattr(dev, t), getattr(dev, t), dev.name)
            else:
                left, right = by_name[names[0]], by_name[names[1]]
                if (left.flavour, left.w, left.l, left.nf) != (right.flavour, right.w, right.l, right.nf):
                    what = "matched" if "|" in entry else "mirror"
                    raise SitlatchError(f"{design.name}: {what} pair {entry} differs in flavour or size")
                for t in TERMINALS:
                    pair_nets(getattr(left, t), getattr(right, t), entry)
            rows[kind].append((left, right))
    missing = sorted(set(by_name) - set(seen))
    twice = sorted({n for n in seen if seen.count(n) > 1})
    if missing or twice:
        raise SitlatchError(f"{design.name}: placement leaves out {missing} and names twice {twice}")
    for supply in SUPPLY.values():
        if mirror.get(supply, supply) != supply:
            raise SitlatchError(f"{design.name}: supply {supply} mirrored to {mirror[supply]}")
    for dev in design.devices:
        if dev.b != SUPPLY[_kind(dev)]:
            raise SitlatchError(
                f"{design.name}: {dev.name} body on '{dev.b}'; this layout ties every "
                f"{_kind(dev)}MOS body to {SUPPLY[_kind(dev)]}"
            )
        other = SUPPLY["p" if _kind(dev) == "n" else "n"]
        for t in TERMINALS:
            if getattr(dev, t) == other:
                raise SitlatchError(f"{design.name}: {dev.name}.{t} on {other}, which this layout keeps to the other row")
    return rows, mirror


def _mirrored(p: Placed, right: Device, width: int) -> Placed:
    if p.member:  # a matched group's other member: the same cell, B's bars
        return Placed(right, p.kind, p.mos, p.trans, (width - p.slot[1], width - p.slot[0]),
                      {t: width - x for t, x in p.columns.items()}, member="b")
    trans = db.Trans(db.Trans.M90, db.Vector(width - p.trans.disp.x, p.trans.disp.y))
    return Placed(right, p.kind, p.mos, trans, (width - p.slot[1], width - p.slot[0]),
                  {t: width - x for t, x in p.columns.items()})


def matched_entries(design: Design) -> dict[str, str]:
    """Each row's matched pair entry ("A|B"), by row kind."""
    rows = topologies.of(design).rows
    return {kind: entries[-1] for kind, entries in rows.items() if entries and "|" in entries[-1]}


def _sides(rows: dict[str, list[tuple[Device, Device]]]) -> tuple[set[str], set[str]]:
    """The nets met on the left half and on the right half."""
    left = {getattr(a, t) for kind in rows for a, _ in rows[kind] for t in TERMINALS}
    right = {getattr(b, t) for kind in rows for _, b in rows[kind] for t in TERMINALS}
    return left, right


def _local_nets(design: Design, rows: dict[str, list[tuple[Device, Device]]], mirror: dict[str, str]) -> dict[str, str]:
    """The nets that take no track, each with its row ("n" or "p"): no port, no supply, met in one row only,
    and a pair's net on its own half only."""
    rows_of: dict[str, set[str]] = {}
    for kind, pairs in rows.items():
        for pair in pairs:
            for dev in pair:
                for t in TERMINALS:
                    rows_of.setdefault(getattr(dev, t), set()).add(kind)
    left, right = _sides(rows)
    local = {}
    for net, kinds in rows_of.items():
        if net in SUPPLY.values() or len(kinds) > 1 or {net, mirror[net]} & set(design.ports):
            continue
        if mirror[net] != net and net in left and net in right:
            continue
        (local[net],) = kinds
    return local


def _tracks(rows: dict[str, list[tuple[Device, Device]]], mirror: dict[str, str],
            local: dict[str, str], low: set[str] | None = None) -> list[tuple[str, ...]]:
    """Channel rows bottom to top: ("vss",) a shield; ("pair", a, b, 1 or 2) two mirrored nets between
    shields, a on the left half and b on the right (one row when neither crosses the axis, two rows with a
    crossover at the axis when they do); ("self", n) a net that is its own image. a is the drain of a
    left-half device (outn, fn, gn), else the net met first on a left-half device (inn). A row's own nets
    (local) take no track. The last pair and the first net that is its own image (a clock) share no shield, to
    save area: that net runs the whole width over both halves of the pair's row, so it meets a and b alike, as
    common mode. The nets in low (those that leave the tier) take the lowest tracks instead, next to the NMOS
    row: first the nets that are their own image, then the pairs, then a shield."""
    order: list[str] = []
    for kind in ("n", "p"):
        for left, _ in rows[kind]:
            for t in TERMINALS:
                net = getattr(left, t)
                if net not in SUPPLY.values() and net not in local and net not in order:
                    order.append(net)
    low = low or set()
    order = [n for n in order if n in low] + [n for n in order if n not in low]
    left, right = _sides(rows)
    left_drains = {l.d for kind in rows for l, _ in rows[kind]}
    entries: list[tuple[str, ...]] = [("vss",)]
    done: set[str] = set()
    for net in order:
        image = mirror[net]
        if image != net and net not in done:
            crosses = net in left and net in right
            if image in left_drains and net not in left_drains:  # a left device's drain is the left net (outn, fn)
                net, image = image, net
            entries += [("pair", net, image, "2" if crosses else "1"), ("vss",)]
            done |= {net, image}
    selves = [("self", net) for net in order if mirror[net] == net and net not in low]
    if low:
        entries = [("self", net) for net in order if mirror[net] == net and net in low] + entries
    if selves and entries[-1] == ("vss",) and len(entries) > 1:
        entries.pop()
    return entries + selves


@dataclass(frozen=True)
class _Fit:
    """A device in its slot, in the slot's own x (0 at its left end), nm."""

    order: tuple[str, ...]  # terminals left to right
    kinds: tuple[str, ...]  # their column kinds
    width: int
    columns: tuple[int, ...]
    dev_x: int  # the device's bbox left


def _fits(mos: devices.Mos, kinds: dict[str, str]) -> list[_Fit]:
    """Every column order of a device: the slot is as wide as the columns need, or as the device if wider
    (the middle column then halfway, the outer ones at the ends). A matched group's fits are its own."""
    if isinstance(mos, _GroupHalf):
        return mos.fits
    bw = round(mos.bbox.width() * 1000)
    fits = []
    for order in itertools.permutations(TERMINALS):
        k = tuple(kinds[t] for t in order)
        p01, p12 = PITCH[k[0], k[1]], PITCH[k[1], k[2]]
        width = max(bw, p01 + p12 + 2 * COL_MARGIN)
        c0, c2 = COL_MARGIN, width - COL_MARGIN
        c1 = min(max(_snap((c0 + c2) / 2), c0 + p01), c2 - p12)
        fits.append(_Fit(order, k, width, (c0, c1, c2), _snap((width - bw) / 2)))
    return fits


def _group_fits(gh: _GroupHalf, pair: tuple[Device, Device], kind: str, local: dict[str, str],
                crossing: set[str]) -> list[_Fit]:
    """A matched group's column orders: for each order, every column as far from the axis as it can stand with
    A's via on A's bar and, at the mirrored x, B's on B's; at the pitch its neighbours need; clear of the group's
    own met2 (jumpers); and, like any column, clear of the crossovers at the axis."""
    g = gh.group
    left = pair[0]
    c0 = round(g.centre * 1000)
    half = round(g.half_width * 1000)
    edge = c0 - half
    kinds = {t: _col_kind(kind, getattr(left, t), local) for t in TERMINALS}
    keep = [_box_nm(b) for b in g.row.keepout_m2]
    space = _nm("met2.space")

    def ok(t: str, x: int) -> bool:
        xa = edge + x
        for member, xx in (("a", xa), ("b", 2 * c0 - xa)):
            bar = _box_nm(g.pin(member, t))
            if not bar.left + COL_MARGIN <= xx <= bar.right - COL_MARGIN:
                return False
            half_w = (COL_W if kinds[t] == "m2" else STACK_W) // 2
            if any(xx + half_w + space > k.left and xx - half_w - space < k.right for k in keep):
                return False
        if getattr(left, t) in crossing and c0 - xa < BRIDGE_X:
            return False
        return not (kinds[t] == "stack" and crossing and c0 - xa < BRIDGE_CLEAR)

    # the PMOS pair's column stays at its row's end: moved to its balance point, it shifted the systematic
    # offset at vcm 0.6 V from +59 to -414 uV, as gn and gp then couple unequally to the moved tailp line
    feed = _source_feed(g) - edge if kind == "n" else 0
    fits = []
    for order in itertools.permutations(TERMINALS):
        xs: list[int] = []
        for t in order:
            x = COL_MARGIN if not xs else xs[-1] + PITCH[kinds[order[len(xs) - 1]], kinds[t]]
            if t == "s":
                x = max(x, feed)
            while x <= half and not ok(t, x):
                x += round(kit.GRID_UM * 1000)
            if x > half:
                break
            xs.append(x)
        if len(xs) == 3 and 2 * (half - xs[-1]) >= PITCH[kinds[order[-1]], kinds[order[-1]]]:
            fits.append(_Fit(order, tuple(kinds[t] for t in order), half, tuple(xs), 0))
    if not fits:
        raise SitlatchError(f"{left.name}|{pair[1].name}: no place for the matched group's columns")
    return fits


def _source_feed(group: matched.Group) -> int:
    """Where the source's column should meet the group's source bus on the left half (row cell frame, nm): the x at
    which the bus lengths to A's fingers and to B's fingers of that half add up alike, so that neither device
    sees more source resistance. A column at the row's end, as first drawn, left the middle fingers (B) more of
    it, worth 0.65 mV of systematic offset at vcm 1.2 V on the extraction."""
    c0 = round(group.centre * 1000)
    xs = {net: [round((box.left + box.right) * 500) for n, box in group.row.gates if n == net]
          for net in (group.a.g, group.b.g)}
    a_x, b_x = ([x for x in xs[n] if x < c0] for n in (group.a.g, group.b.g))
    if not a_x or not b_x:
        return c0 - round(group.half_width * 1000)
    grid = round(kit.GRID_UM * 1000)
    lo = min(a_x + b_x)
    return min(range(lo, c0, grid), key=lambda x: (abs(sum(abs(p - x) for p in a_x) - sum(abs(p - x) for p in b_x)),
                                                   c0 - x))


def _implant_gap(a: Device, b: Device) -> int:
    """Least space between the bboxes of two neighbouring devices for their threshold implants (which are
    their bboxes' x extent); the row's nsdm or psdm is one box and needs none."""
    ia, ib = kit.flavour(a.flavour).implant, kit.flavour(b.flavour).implant
    if ia is None or ib is None:
        return 0
    return IMPLANT_SPACE if ia == ib else LVT_HVT_SPACE


def _col_kind(kind: str, net: str, local: dict[str, str]) -> str:
    """An NMOS column is met2; a PMOS one is met2 to the strip (vdd) or to a line (a row's own net), and
    otherwise a stack with its met4 column down to the track."""
    return "m2" if kind == "n" or net == SUPPLY["p"] or net in local else "stack"


def _arrange(pairs: list[tuple[Device, Device]], mos: list[devices.Mos], kind: str, local: dict[str, str],
             crossing: set[str], edge: dict[str, int] = EDGE) -> tuple[list[tuple[int, _Fit]], int]:
    """Each slot's left end and fit, edge to axis, and the least axis x that the row allows. Of all column
    orders, those that put the axis nearest the edge (each slot as far left as its neighbour allows)."""
    options = [_fits(m, {t: _col_kind(kind, getattr(left, t), local) for t in TERMINALS})
               for (left, _), m in zip(pairs, mos)]
    widths = [round(m.bbox.width() * 1000) for m in mos]
    devs = [left for left, _ in pairs]
    best: list[list[tuple[int, int]]] = [[(edge[kind], -1) for _ in options[0]]]
    for i in range(1, len(options)):
        row = []
        for fit in options[i]:
            cands = []
            for j, (x_prev, _) in enumerate(best[i - 1]):
                prev = options[i - 1][j]
                x = max(x_prev + prev.width + SLOT_GAP,
                        x_prev + prev.columns[-1] + PITCH[prev.kinds[-1], fit.kinds[0]] - fit.columns[0],
                        x_prev + prev.dev_x + widths[i - 1] + _implant_gap(devs[i - 1], devs[i]) - fit.dev_x)
                cands.append((x, j))
            row.append(min(cands))
        best.append(row)

    def chosen(j: int) -> list[tuple[int, _Fit]]:
        out = []
        for i in range(len(options) - 1, -1, -1):
            x, prev = best[i][j]
            out.append((x, options[i][j]))
            j = prev
        return out[::-1]

    least, j = min((_axis(pairs, chosen(j), mos, kind, local, crossing), j) for j in range(len(options[-1])))
    return chosen(j), least


def _axis(pairs: list[tuple[Device, Device]], slots: list[tuple[int, _Fit]], mos: list[devices.Mos], kind: str,
          local: dict[str, str], crossing: set[str]) -> int:
    """The least axis x for a row's left half so placed: the innermost slot clear of its image, and the columns
    clear of the crossovers."""
    (x_last, last), dev, bw = slots[-1], pairs[-1][0], round(mos[-1].bbox.width() * 1000)
    if isinstance(mos[-1], _GroupHalf):  # the group is its own image: the axis is its centre
        least = x_last + last.width
    else:
        least = max(x_last + last.width + SLOT_GAP // 2, x_last + last.dev_x + bw + _implant_gap(dev, dev) // 2)
    for (x, fit), (left, _) in zip(slots, pairs):
        for t, c in zip(fit.order, fit.columns):
            net = getattr(left, t)
            if net in crossing:  # its via on its track, clear of the crossover
                least = max(least, x + c + BRIDGE_X)
            if crossing and _col_kind(kind, net, local) == "stack":  # its met4 clear of the bridges
                least = max(least, x + c + BRIDGE_CLEAR)
    return _snap_up(least)


def _lines(pairs: list[tuple[Device, Device]], slots: list[tuple[int, _Fit]], kind: str, local: dict[str, str],
           mirror: dict[str, str], width: int, blocked: tuple[tuple[int, int], ...] = (),
           dips: dict[str, tuple[int, int]] | None = None) -> dict[str, int]:
    """Each local net of the row -> its met1 line (0 next to the row). A pair's two nets share a line, so the
    lines stay mirror images; a net goes on the first line where met1 space is kept to every other. blocked:
    x spans of line 0 that a matched group's far bar (A's drain) takes; line 1 is kept free over them too, so
    that no line runs next to A's bar that does not run as near B's (a line there loaded gn against gp by
    2 fF in the first try). A line that would cross such a span on line 0, and has no column over it, dips
    to line 2 over it (met1 steps at both ends) and stays on line 0 elsewhere; dips (filled if given): net ->
    x span of its dip, steps included."""
    xs: dict[str, list[int]] = {}
    for (left, right), (x, fit) in zip(pairs, slots):
        for t, c in zip(fit.order, fit.columns):
            for dev, cx in ((left, x + c), (right, width - x - c)):
                if local.get(getattr(dev, t)) == kind:
                    xs.setdefault(getattr(dev, t), []).append(cx)
    span = {net: (min(v) - COL_MARGIN, max(v) + COL_MARGIN) for net, v in xs.items()}
    units = sorted({tuple(sorted({net, mirror[net]})) for net in span}, key=lambda u: (min(span[n][0] for n in u), u))
    lines: list[list[tuple[int, int]]] = [list(blocked), list(blocked), []] if blocked else []
    line_of: dict[str, int] = {}
    space = _nm("met1.space")

    def free(segs: list[tuple[int, int]], used: list[tuple[int, int]]) -> bool:
        return all(a2 + space <= b1 or b2 + space <= a1 for a1, a2 in segs for b1, b2 in used)

    for unit in units:
        segs = [span[n] for n in unit]
        if blocked and not free(segs, lines[0]):  # try line 0 with a dip to line 2 over the blocked spans
            on0, on1, dip = [], [], {}
            for n in unit:
                a1, a2 = span[n]
                cross = [(b1, b2) for b1, b2 in blocked if not (a2 + space <= b1 or b2 + space <= a1)]
                if not cross:
                    on0.append((a1, a2))
                    continue
                d1, d2 = min(b for b, _ in cross) - space - LINE_H, max(b for _, b in cross) + space + LINE_H
                if d1 < a1 or a2 < d2 or any(d1 < x < d2 for x in xs[n]):
                    break
                on0 += [(a1, d1 + LINE_H), (d2 - LINE_H, a2)]
                on1.append((d1, d2))
                dip[n] = (d1, d2)
            else:
                if free(on0, lines[0]) and free(on1, lines[2]):
                    lines[0] += on0
                    lines[2] += on1
                    line_of.update({n: 0 for n in unit})
                    if dips is not None:
                        dips.update(dip)
                    continue
        k = next(k for k, used in enumerate(lines + [[]]) if free(segs, used))
        if k == len(lines):
            lines.append([])
        lines[k] += segs
        line_of.update({n: k for n in unit})
    return line_of


def _fewer_lines(pairs: list[tuple[Device, Device]], slots: list[tuple[int, _Fit]], mos: list[devices.Mos],
                 kind: str, local: dict[str, str], mirror: dict[str, str], crossing: set[str],
                 centre: int, blocked: tuple[tuple[int, int], ...] = ()) -> list[tuple[int, _Fit]]:
    """The row's slots with column orders changed where the columns stay where they are (same kinds, same
    places) and the row's own nets then need fewer met1 lines, or lower ones; the axis stays put."""
    def cost(s: list[tuple[int, _Fit]]) -> tuple[int, int]:
        lines = _lines(pairs, s, kind, local, mirror, 2 * centre, blocked)
        return len(set(lines.values())), sum(lines.values())

    kinds = [{t: _col_kind(kind, getattr(left, t), local) for t in TERMINALS} for left, _ in pairs]
    best = cost(slots)
    better = True
    while better:
        better = False
        for i, (x, fit) in enumerate(slots):
            for alt in _fits(mos[i], kinds[i]):
                if (alt.kinds, alt.width, alt.columns) != (fit.kinds, fit.width, fit.columns) or alt == fit:
                    continue
                trial = slots[:i] + [(x, alt)] + slots[i + 1:]
                c = cost(trial)
                if c < best and _axis(pairs, trial, mos, kind, local, crossing) <= centre:
                    slots, best, better = trial, c, True
                    break
    return slots


def row_cells(layout: db.Layout, design: Design, rows: dict[str, list[tuple[Device, Device]]], kind: str,
              local: dict[str, str], crossing: set[str]) -> list[devices.Mos | _GroupHalf]:
    """The cell of each entry of a row (the left device's; a matched group's left half, with its column fits)."""
    entry = matched_entries(design).get(kind)
    out: list[devices.Mos | _GroupHalf] = []
    for i, (left, right) in enumerate(rows[kind]):
        if entry and i == len(rows[kind]) - 1:
            # the group as drawn; for short runs, drain bars along the whole row; then room at its ends
            name = f"{design.name}_{left.name}_{right.name}"
            tries = [(False, 0.0)] + [(True, k * PITCH["m2", "m2"] / 1000) for k in range(6)]
            for full_drain, pad in tries:
                gh = _GroupHalf(matched.abba(layout, left, right, kind, name=name, full_drain=full_drain, pad=pad))
                try:
                    gh.fits = _group_fits(gh, (left, right), kind, local, crossing)
                    break
                except SitlatchError:
                    if (full_drain, pad) == tries[-1]:
                        raise
                    layout.delete_cell(gh.cell.cell_index())
            out.append(gh)
        else:
            out.append(devices.mos(layout, left.flavour, left.w, left.l, left.nf, name=f"{design.name}_{left.name}",
                                   gate_side="top" if kind == "p" else "bottom"))
    return out


def area_um2(design: Design, outdir: Path) -> float:
    """The drawn block's area (its bounding box), from a drawing into outdir."""
    path = draw(design, outdir, quiet=True)
    layout = db.Layout()
    layout.read(str(path))
    return layout.top_cell().dbbox().area()


def draw(design: Design, outdir: Path, quiet: bool = False) -> Path:
    """Draw design into outdir/NAME.gds and return the path. Fails loudly on a design it cannot draw.
    Each row's slots stand next to its matched group (less wiring), unless that makes the block larger
    (a column of one row then meets a column of the other and the PMOS row rises): drawn both ways, the
    smaller kept."""
    blocks = [_draw(design, shift) for shift in (True, False)]
    block = min(blocks, key=lambda b: b.top.dbbox().area() - (1e-9 if b is blocks[0] else 0))
    outdir.mkdir(parents=True, exist_ok=True)
    path = outdir / f"{design.name}.gds"
    tmp = path.with_suffix(".gds.tmp")
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    block.layout.write(str(tmp), options)
    tmp.replace(path)
    bb = block.top.dbbox()
    if not quiet:
        print(f"{design.name}: {len(design.devices)} devices, {bb.width():.2f} x {bb.height():.2f} um = {bb.area():.0f} um2")
    return path


Rows = dict[str, list[tuple[Device, Device]]]


@dataclass
class _Across:
    """Each row's cells and slots from the edge to the axis, the axis, and the spans of line 0 left to a matched
    group's far bar, nm."""

    cells: dict[str, list[devices.Mos | _GroupHalf]]
    slots: dict[str, list[tuple[int, _Fit]]]
    centre: int
    blocked: dict[str, tuple[tuple[int, int], ...]]

    @property
    def width(self) -> int:
        return 2 * self.centre


@dataclass
class _Channel:
    """The met3 tracks: each net's y on each half ("l" or "r"), the shields, the half where a pair's net has its
    port, and the pairs that cross the axis (a, b, low y, high y)."""

    track_at: dict[tuple[str, str], int]
    shields: list[int]
    home: dict[str, str]
    crossings: list[tuple[str, str, int, int]]
    top: int  # the highest track
    centre: int

    def y(self, net: str, x: int) -> int:
        return self.track_at[(net, "l" if x < self.centre else "r")]


@dataclass
class _Stack:
    """The rows placed bottom to top, with the y of their lines and tap strips, nm."""

    n_row: list[Placed]
    p_row: list[Placed]
    channel: _Channel
    line_y: dict[str, int]
    dips: dict[str, tuple[int, int]]
    strip_n_y: int
    strip_p_y: int
    p_base: int


def _arrange_rows(block: _Block, design: Design, rows: Rows, mirror: dict[str, str], local: dict[str, str],
                  crossing: set[str], shift_rows: bool, edge: dict[str, int] | None = None,
                  least: dict[str, int] | None = None) -> _Across:
    """Each row's slots edge to axis, and the axis where both rows allow it. Given least (each row's least
    axis, filled when empty), the axis is the largest of them, and a row without a matched group also moves
    next to the axis."""
    cells = {kind: row_cells(block.layout, design, rows, kind, local, crossing) for kind in ("n", "p")}
    slots: dict[str, list[tuple[int, _Fit]]] = {}
    own: dict[str, int] = {}
    for kind in ("n", "p"):
        slots[kind], own[kind] = _arrange(rows[kind], cells[kind], kind, local, crossing, edge or EDGE)
    hug = least is not None
    if least is not None:
        for kind in own:
            least.setdefault(f"{block.cell_name}.{kind}", own[kind])
        centre = max(least.values())
    else:
        centre = max(own.values())
    blocked: dict[str, tuple[tuple[int, int], ...]] = {}
    for kind in ("n", "p"):
        gh = cells[kind][-1] if rows[kind] else None
        if hug and rows[kind] and not isinstance(gh, _GroupHalf):
            slots[kind] = [(x + centre - own[kind], fit) for x, fit in slots[kind]]
        if isinstance(gh, _GroupHalf):
            # the group stands centred on the axis, and the row's other slots move with it (their spacings as
            # arranged), so that the row's nets do not cross the room the wider row leaves
            shift = centre - slots[kind][-1][1].width - slots[kind][-1][0]
            slots[kind] = [(x + shift if shift_rows or i == len(slots[kind]) - 1 else x, fit)
                           for i, (x, fit) in enumerate(slots[kind])]
            c0 = round(gh.group.centre * 1000)
            blocked[kind] = tuple((centre + round(b.left * 1000) - c0, centre + round(b.right * 1000) - c0)
                                  for b in gh.far_bars())
        slots[kind] = _fewer_lines(rows[kind], slots[kind], cells[kind], kind, local, mirror, crossing, centre,
                                   blocked.get(kind, ()))
    return _Across(cells, slots, centre, blocked)


def _place_row(rows: Rows, across: _Across, kind: str, base_y: int) -> list[Placed]:
    """Both halves of a row, every device's bbox bottom (a matched group's core bottom) on base_y."""
    out = []
    for (left, right), mos, (x, fit) in zip(rows[kind], across.cells[kind], across.slots[kind]):
        trans = db.Trans(db.Vector(x + fit.dev_x - round(mos.bbox.left * 1000), base_y - round(mos.bbox.bottom * 1000)))
        p = Placed(left, kind, mos, trans, (x, x + fit.width), {t: x + c for t, c in zip(fit.order, fit.columns)},
                   member="a" if isinstance(mos, _GroupHalf) else "")
        out += [p, _mirrored(p, right, across.width)]
    return out


def _row_height(cells: list[devices.Mos | _GroupHalf]) -> int:
    return max(round((mos.bbox.top - mos.bbox.bottom) * 1000) for mos in cells)


def _lowest_bus(cells: list[devices.Mos | _GroupHalf]) -> int:
    """The lowest met1 bus over a row's bottom."""
    return min(round((mos.pin(t).bottom - mos.bbox.bottom) * 1000) for mos in cells for t in TERMINALS)


def _lowest_stack(cells: list[devices.Mos | _GroupHalf]) -> int:
    """The lowest stack bottom over a row's bottom."""
    return min(round((mos.pin(t).center().y - mos.bbox.bottom) * 1000) - STACK_H // 2
               for mos in cells for t in TERMINALS)


def _channel(entries: list[tuple[str, ...]], bottom: int, centre: int) -> _Channel:
    """The tracks from bottom up: a shield, a net that is its own image, or a pair's one or two rows."""
    track_at: dict[tuple[str, str], int] = {}
    shields: list[int] = []
    home: dict[str, str] = {}
    crossings: list[tuple[str, str, int, int]] = []
    y = bottom + TRACK_H // 2
    for e in entries:
        if e[0] == "vss":
            shields.append(y)
        elif e[0] == "self":
            track_at[(e[1], "l")] = track_at[(e[1], "r")] = y
        else:
            a, b, n = e[1], e[2], int(e[3])
            home[a], home[b] = "l", "r"
            low, high = y, y + (n - 1) * TRACK_PITCH
            track_at[(a, "l")], track_at[(b, "r")] = low, low
            track_at[(a, "r")], track_at[(b, "l")] = high, high
            if n == 2:
                crossings.append((a, b, low, high))
        y += (int(e[3]) if e[0] == "pair" else 1) * TRACK_PITCH
    return _Channel(track_at, shields, home, crossings, y - TRACK_PITCH, centre)


def _pmos_base(rows: Rows, across: _Across, n_row: list[Placed], channel: _Channel, local: dict[str, str],
               n_line_y: dict[str, int], p_lines: dict[str, int], line_off: int) -> int:
    """The PMOS row's base: its stacks' met3 clear of the top track, and the met2 columns down to its lines clear
    of the ends of the met2 columns that rise from below (NMOS columns to their tracks, the shields' columns)."""
    p_base = channel.top + TRACK_H // 2 + _nm("met3.space") - _lowest_stack(across.cells["p"])
    if not p_lines:
        return p_base
    rising = [(x, max(channel.shields)) for x in (SHIELD_X, across.width - SHIELD_X)]
    rising += [(p.columns[t], channel.y(getattr(p.device, t), p.columns[t])) for p in n_row for t in TERMINALS
               if getattr(p.device, t) != "vss" and getattr(p.device, t) not in local]
    unplaced = _place_row(rows, across, "p", 0)
    falling = [(x, k) for q in unplaced for t, x in q.columns.items()
               if (k := p_lines.get(getattr(q.device, t))) is not None]

    # a matched group's met2 below its core reaches as low as a column to line 0
    for q in unplaced:
        if q.member:
            falling += [(q.columns["d"], 0)]
        if q.member == "a":
            c0 = round(q.mos.group.centre * 1000)
            falling += [(across.centre + round(k.center().x * 1000) - c0, 0) for k in q.mos.group.row.keepout_m2]
    for x, k in falling:
        for xr, yr in rising:
            if abs(x - xr) < PITCH["m2", "m2"]:
                p_base = max(p_base, yr + 2 * VIA_END + _nm("met2.space") + line_off + k * LINE_PITCH)
    if n_line_y:  # the lowest PMOS line over the highest NMOS line
        p_base = max(p_base, max(n_line_y.values()) + LINE_PITCH + line_off + max(p_lines.values()) * LINE_PITCH)
    return p_base


def _stack_rows(rows: Rows, mirror: dict[str, str], local: dict[str, str], entries: list[tuple[str, ...]],
                across: _Across) -> _Stack:
    """Bottom to top: the NMOS row, its lines just over it, the channel from just over the row (its lines lie
    under the tracks), the PMOS row as low as its stacks and its lines' columns allow."""
    width = across.width
    n_base = STRIP_H + STRIP_GAP
    n_row = _place_row(rows, across, "n", n_base)
    n_top = n_base + _row_height(across.cells["n"])
    dips: dict[str, tuple[int, int]] = {}
    n_lines = _lines(rows["n"], across.slots["n"], "n", local, mirror, width, across.blocked.get("n", ()), dips)
    line_y = {net: n_top + _nm("met1.space") + LINE_H // 2 + k * LINE_PITCH for net, k in n_lines.items()}
    channel = _channel(entries, n_top, across.centre)

    p_lines = _lines(rows["p"], across.slots["p"], "p", local, mirror, width, across.blocked.get("p", ()), dips)
    line_off = _nm("met1.space") + LINE_H // 2 - _lowest_bus(across.cells["p"])  # PMOS row's base to its first line
    p_base = _pmos_base(rows, across, n_row, channel, local, line_y, p_lines, line_off)
    p_row = _place_row(rows, across, "p", p_base)
    strip_p_y = p_base + _row_height(across.cells["p"]) + STRIP_GAP
    line_y |= {net: p_base - line_off - k * LINE_PITCH for net, k in p_lines.items()}
    return _Stack(n_row, p_row, channel, line_y, dips, 0, strip_p_y, p_base)


def _draw_devices(block: _Block, placed: list[Placed]) -> None:
    for p in placed:
        if p.member == "b":
            continue
        block.insert(p.mos.cell, p.trans)
        if p.member:  # a matched group draws its own bars
            continue
        for t in TERMINALS:
            bus = p.bus(t)
            block.shape("met1.drawing", db.Box(p.slot[0], bus.bottom, p.slot[1], bus.top))


def _join_implants(block: _Block, stack: _Stack) -> None:
    """Each row's source/drain implant joined across the gaps between neighbours that are closer than the implant
    space, over the height both have (so never nearer a PMOS poly contact than the device's own, licon.9)."""
    for row, layer in ((stack.n_row, "nsdm.drawing"), (stack.p_row, "psdm.drawing")):
        boxes = sorted((p.trans * p.mos.cell.bbox(block.layout.layer(*kit.layer(layer))) for p in row
                        if p.member != "b"), key=lambda b: b.left)
        for a, b in zip(boxes, boxes[1:]):
            if 0 < b.left - a.right < _nm("implant.space"):
                if min(a.top, b.top) <= max(a.bottom, b.bottom):
                    raise SitlatchError(f"{block.design.name}: {layer.split('.')[0]} of neighbours at x {a.right} nm "
                                        f"do not face")
                block.shape(layer, db.Box(a.right, max(a.bottom, b.bottom), b.left, min(a.top, b.top)))


def _draw_supplies(block: _Block, stack: _Stack, width: int, p_strip: bool = True) -> dict[str, int]:
    """Draws the tap strips with their ports and the nwell over the PMOS row, and returns each strip's centre
    by its supply. A lower tier leaves out the p-tap strip, which the upper tier draws in the same place."""
    name = block.cell_name
    strip_w = (width - 2 * STRIP_X) / 1000
    ntap = devices.tap(block.layout, "n", strip_w, STRIP_H / 1000, name=f"{name}_ntap")
    if p_strip:
        ptap = devices.tap(block.layout, "p", strip_w, STRIP_H / 1000, name=f"{name}_ptap")
        block.insert(ptap.cell, db.Trans(db.Vector(STRIP_X, stack.strip_n_y)))
    block.insert(ntap.cell, db.Trans(db.Vector(STRIP_X, stack.strip_p_y)))
    well_enc = round(kit.rule("nwell.tap_enc") * 1000)
    block.shape("nwell.drawing", db.Box(STRIP_X - well_enc, stack.p_base, width - STRIP_X + well_enc,
                                        stack.strip_p_y + STRIP_H + well_enc))
    vss_box = db.Box(STRIP_X, stack.strip_n_y, width - STRIP_X, stack.strip_n_y + STRIP_H)
    vdd_box = db.Box(STRIP_X, stack.strip_p_y, width - STRIP_X, stack.strip_p_y + STRIP_H)
    block.port("vss", "met1", vss_box.center(), vss_box)
    block.port("vdd", "met1", vdd_box.center(), vdd_box)
    return {"vss": stack.strip_n_y + STRIP_H // 2, "vdd": stack.strip_p_y + STRIP_H // 2}


def _draw_rings(block: _Block, stack: _Stack) -> None:
    """Each matched group's tap ring, closed by its row's strip (p+ around NMOS, n+ around PMOS)."""
    for row, edge in ((stack.n_row, stack.strip_n_y + STRIP_H), (stack.p_row, stack.strip_p_y)):
        for p in row:
            if p.member == "a":
                ring = matched.ring(block.layout, p.mos.group, (edge - p.trans.disp.y) / 1000,
                                    name=f"{block.design.name}_{p.device.name}_ring")
                block.insert(ring.cell, p.trans)


def _draw_columns(block: _Block, stack: _Stack, local: dict[str, str],
                  supply_y: dict[str, int]) -> dict[tuple[str, str], list[int]]:
    """Every terminal's column: to its strip, to its row's line, or to its track (NMOS on met2, PMOS on a stack
    and met4). Each net's columns' x by half, tracks and lines alike."""
    via1, via2, via3 = (_nm(f"{v}.size") for v in ("via", "via2", "via3"))
    stack_cell = devices.via_stack(block.layout, "met2", "met4", STACK_W / 1000, STACK_H / 1000,
                                   name=f"{block.cell_name}_stack")
    span: dict[tuple[str, str], list[int]] = {}
    for p in stack.n_row + stack.p_row:
        for t in TERMINALS:
            net, x = getattr(p.device, t), p.columns[t]
            yb = p.bus(t).center().y
            block.cut("via.drawing", x, yb, via1)
            if net == SUPPLY[p.kind]:
                block.cut("via.drawing", x, supply_y[net], via1)
                block.column(x, yb, supply_y[net])
            elif net in local:
                block.cut("via.drawing", x, stack.line_y[net], via1)
                block.column(x, yb, stack.line_y[net])
            elif p.kind == "n":
                block.cut("via2.drawing", x, stack.channel.y(net, x), via2)
                block.column(x, yb, stack.channel.y(net, x))
            else:
                # a matched group's far drain bar: the stack stands on the near bar's level, met2 down to it
                ys = yb
                if p.member and t == "d":
                    ys = (p.trans * _box_nm(p.mos.near)).center().y
                    if ys != yb:
                        block.shape("met2.drawing", db.Box(x - COL_W // 2, min(ys, yb) - VIA_END, x + COL_W // 2,
                                                           max(ys, yb)))
                block.insert(stack_cell.cell, db.Trans(db.Vector(x - STACK_W // 2, ys - STACK_H // 2)))
                ty = stack.channel.y(net, x)
                block.cut("via3.drawing", x, ty, via3)
                block.shape("met4.drawing", db.Box(x - M4_W // 2, ty - VIA_END, x + M4_W // 2, ys))
            span.setdefault((net, "l" if x < stack.channel.centre else "r"), []).append(x)
    return span


def _draw_lines(block: _Block, stack: _Stack, local: dict[str, str], span: dict[tuple[str, str], list[int]],
                sources: set[str] = frozenset()) -> None:
    """The rows' own nets on their met1 lines: a pair's net on its half, a net that is its own image across both.
    The line of a matched group's source stops short of the axis on both sides: the group's own source bus joins
    its halves. Drawn through, the line and the bus would close a loop, which the extraction's resistance tree
    breaks at a place of its own choosing, on one side."""
    h = LINE_H // 2
    for net, y in stack.line_y.items():
        left, right = span.get((net, "l"), []), span.get((net, "r"), [])
        xs = left + right
        x1, x2 = min(xs) - COL_MARGIN, max(xs) + COL_MARGIN
        if net in sources and net not in stack.dips and left and right:
            block.shape("met1.drawing", db.Box(x1, y - h, max(left) + COL_MARGIN, y + h))
            block.shape("met1.drawing", db.Box(min(right) - COL_MARGIN, y - h, x2, y + h))
            continue
        if net not in stack.dips:
            block.shape("met1.drawing", db.Box(x1, y - h, x2, y + h))
            continue

        # line 0 to both sides, line 2 over the group's far bar, steps at its ends
        d1, d2 = stack.dips[net]
        y1 = y + 2 * LINE_PITCH if local[net] == "n" else y - 2 * LINE_PITCH
        block.shape("met1.drawing", db.Box(x1, y - h, d1 + LINE_H, y + h))
        block.shape("met1.drawing", db.Box(d2 - LINE_H, y - h, x2, y + h))
        block.shape("met1.drawing", db.Box(d1, y1 - h, d2, y1 + h))
        for sx in (d1, d2 - LINE_H):
            block.shape("met1.drawing", db.Box(sx, min(y, y1) - h, sx + LINE_H, max(y, y1) + h))


def _draw_tracks(block: _Block, channel: _Channel, mirror: dict[str, str], span: dict[tuple[str, str], list[int]],
                 width: int) -> None:
    """A net that is its own image runs one track across its columns, edge to edge when it is a port. A pair's
    nets run on their own halves. Where they cross the axis, a's segments meet in a met3 jog at the axis and b's
    in a met4 bridge over it."""
    design, centre, h = block.design, channel.centre, TRACK_H // 2
    for net in sorted({n for n, _ in channel.track_at}):
        own = mirror[net] == net
        for side in ("l", "r"):
            if own and side == "r":
                break
            xs = span.get((net, side), []) + (span.get((net, "r"), []) if own else [])
            crosses = any(net in (a, b) for a, b, _, _ in channel.crossings)
            if not xs and not crosses:
                continue
            y = channel.track_at[(net, side)]
            x1 = min(xs, default=centre) - VIA_END
            x2 = max(xs, default=centre) + VIA_END
            if crosses:
                is_a = any(net == a for a, _, _, _ in channel.crossings)
                reach = JOG_W // 2 if is_a else BRIDGE_X - VIA_END
                if side == "l":
                    x2 = centre + reach if is_a else centre - reach
                else:
                    x1 = centre - reach if is_a else centre + reach
            is_port = net in block.pins and (own or side == channel.home[net])
            if is_port and own:
                x1, x2 = 0, width
            elif is_port:
                x1, x2 = (0, x2) if side == "l" else (x1, width)
            block.shape("met3.drawing", db.Box(x1, y - h, x2, y + h))
            if is_port:
                pin = db.Box(x1, y - h, x1 + PORT_W, y + h) if side == "l" else db.Box(x2 - PORT_W, y - h, x2, y + h)
                block.port(net, "met3", pin.center(), pin)

    via3 = _nm("via3.size")
    for a, b, low, high in channel.crossings:
        block.shape("met3.drawing", db.Box(centre - JOG_W // 2, low - h, centre + JOG_W // 2, high + h))
        mid = (low + high) // 2
        for x, y in ((centre - BRIDGE_X, high), (centre + BRIDGE_X, low)):
            block.cut("via3.drawing", x, y, via3)
        path = db.Path([db.Point(centre - BRIDGE_X, high), db.Point(centre - BRIDGE_X, mid),
                        db.Point(centre + BRIDGE_X, mid), db.Point(centre + BRIDGE_X, low)], M4_W, VIA_END, VIA_END)
        block.path("met4.drawing", path)


def _draw_shields(block: _Block, shields: list[int], width: int, vss_y: int) -> None:
    """The vss shields, tied at both edges by a met2 column down to the p-tap strip."""
    via1, via2, h = _nm("via.size"), _nm("via2.size"), TRACK_H // 2
    for y in shields:
        block.shape("met3.drawing", db.Box(SHIELD_X - VIA_END, y - h, width - SHIELD_X + VIA_END, y + h))
        for x in (SHIELD_X, width - SHIELD_X):
            block.cut("via2.drawing", x, y, via2)
    for x in (SHIELD_X, width - SHIELD_X):
        block.cut("via.drawing", x, vss_y, via1)
        block.column(x, vss_y, max(shields))


@dataclass
class _Tier:
    """One tier's plan and, once drawn, its rows, channel and columns (in the tier's own frame)."""

    block: _Block
    rows: Rows
    mirror: dict[str, str]
    local: dict[str, str]
    entries: list[tuple[str, ...]]
    crossing: set[str]
    across: _Across | None = None
    stack: _Stack | None = None
    supply_y: dict[str, int] = dataclasses.field(default_factory=dict)
    span: dict[tuple[str, str], list[int]] = dataclasses.field(default_factory=dict)


def _prepare(block: _Block, low: set[str] | None = None) -> _Tier:
    design = block.design
    rows, mirror = plan(design)
    for port in design.ports:
        if port not in mirror and port not in SUPPLY.values():
            raise SitlatchError(f"{design.name}: port '{port}' reaches no device terminal")
    local = _local_nets(design, rows, mirror)
    entries = _tracks(rows, mirror, local, low)
    crossing = {net for e in entries if e[0] == "pair" and e[3] == "2" for net in e[1:3]}
    return _Tier(block, rows, mirror, local, entries, crossing)


def tier_plans(design: Design) -> list[_Tier]:
    """The plan of each tier, upper first: one for a two-row block."""
    if "n_low" not in topologies.of(design).rows:
        return [_prepare(_Block(design))]
    upper, lower, shared = _tier_designs(design)
    return [_prepare(_Block(sub), shared) for sub in (upper, lower)]


def _draw(design: Design, shift_rows: bool) -> _Block:
    """The block drawn in memory (draw's body)."""
    if "n_low" in topologies.of(design).rows:
        return _draw_tiers(design, shift_rows)
    block = _Block(design)
    tier = _prepare(block)
    rows, mirror, local, entries, crossing = tier.rows, tier.mirror, tier.local, tier.entries, tier.crossing

    across = _arrange_rows(block, design, rows, mirror, local, crossing, shift_rows)
    stack = _stack_rows(rows, mirror, local, entries, across)
    _draw_devices(block, stack.n_row + stack.p_row)
    _join_implants(block, stack)
    supply_y = _draw_supplies(block, stack, across.width)
    _draw_rings(block, stack)
    span = _draw_columns(block, stack, local, supply_y)
    _draw_lines(block, stack, local, span, _group_sources(design))
    _draw_tracks(block, stack.channel, mirror, span, across.width)
    _draw_shields(block, stack.channel.shields, across.width, supply_y["vss"])
    return block


RAIL_X = 450  # centre of each vdd rail (met4) from its edge
RAIL_W = 500
TIER_EDGE = {"n": EDGE["n"], "p": RAIL_X + RAIL_W // 2 + _nm("met4.space") + STACK_W // 2 - COL_MARGIN + 10}


def _tier_designs(design: Design) -> tuple[Design, Design, set[str]]:
    """The upper and the lower tier as designs of their own devices, and the nets that pass between them
    (which each tier keeps on tracks, as if they were ports, but without pins)."""
    topology = topologies.of(design)
    parts = []
    for suffix in ("", "_low"):
        tier_rows = {"n": topology.rows[f"n{suffix}"], "p": topology.rows[f"p{suffix}"]}
        names = {n for entries in tier_rows.values() for e in entries
                 for n in e.removesuffix("/2").replace("|", ":").split(":")}
        parts.append((tier_rows, tuple(d for d in design.devices if d.name in names)))
    upper_names = {d.name for d in parts[0][1]}
    lower_names = {d.name for d in parts[1][1]}
    missing = sorted({d.name for d in design.devices} - upper_names - lower_names)
    twice = sorted(upper_names & lower_names)
    if missing or twice:
        raise SitlatchError(f"{design.name}: the tiers leave out {missing} and name twice {twice}")
    nets = [{n for d in devs for n in (d.d, d.g, d.s)} for _, devs in parts]
    shared = (nets[0] & nets[1]) - set(SUPPLY.values())
    subs = []
    for (tier_rows, devs), tier_nets in zip(parts, nets):
        ports = tuple(p for p in design.ports if p in tier_nets or p in shared)
        ports += tuple(sorted(shared - set(ports)))
        subs.append(dataclasses.replace(design, devices=devs, ports=ports,
                                        topology=dataclasses.replace(topology, rows=tier_rows)))
    return subs[0], subs[1], shared


def _draw_tiers(design: Design, shift_rows: bool) -> _Block:
    """Two tiers about one axis: the upper drawn as a two-row block, the lower upside down under it, the NMOS
    rows of both on the one p-tap strip between them. The nets that pass between the tiers rise on met4 over
    the NMOS rows, and met4 rails at both edges join the two n-tap strips."""
    upper_design, lower_design, shared = _tier_designs(design)
    block = _Block(design)
    upper_pins = {p for p in design.ports if p in {n for d in upper_design.devices for n in (d.d, d.g, d.s)}}
    upper_pins |= set(SUPPLY.values())
    lower_pins = set(design.ports) - upper_pins
    flip = db.Trans(db.Trans.M0, db.Vector(0, STRIP_H))

    # the axis that every row of both tiers allows
    least: dict[str, int] = {}
    for sub, tier in ((upper_design, "upper"), (lower_design, "lower")):
        scratch = _prepare(_Block(sub, tier=tier), shared)
        _arrange_rows(scratch.block, sub, scratch.rows, scratch.mirror, scratch.local, scratch.crossing, shift_rows,
                      TIER_EDGE, least)

    tiers = []
    for sub, trans, pins, name in ((upper_design, db.Trans(), upper_pins, "upper"),
                                   (lower_design, flip, lower_pins, "lower")):
        tier = _prepare(_Block(sub, block, trans, pins, name), shared)
        tier.across = _arrange_rows(tier.block, sub, tier.rows, tier.mirror, tier.local, tier.crossing, shift_rows,
                                    TIER_EDGE, least)
        tier.stack = _stack_rows(tier.rows, tier.mirror, tier.local, tier.entries, tier.across)
        tiers.append(tier)
    upper, lower = tiers
    width = upper.across.width

    for tier in tiers:
        _draw_devices(tier.block, tier.stack.n_row + tier.stack.p_row)
        _join_implants(tier.block, tier.stack)
        tier.supply_y = _draw_supplies(tier.block, tier.stack, width, p_strip=tier is upper)
        _draw_rings(tier.block, tier.stack)
        tier.span = _draw_columns(tier.block, tier.stack, tier.local, tier.supply_y)
    _draw_rails(block, width, (flip * db.Point(0, lower.supply_y["vdd"])).y, upper.supply_y["vdd"])
    _draw_links(block, upper, lower, flip, sorted(shared), width)
    for tier in tiers:
        _draw_lines(tier.block, tier.stack, tier.local, tier.span, _group_sources(tier.block.design))
        _draw_tracks(tier.block, tier.stack.channel, tier.mirror, tier.span, width)
        _draw_shields(tier.block, tier.stack.channel.shields, width, tier.supply_y["vss"])
    return block


def _group_sources(design: Design) -> set[str]:
    """The source nets of the rows' matched groups."""
    return {design.device(entry.split("|")[0]).s for entry in matched_entries(design).values()}


def _draw_rails(block: _Block, width: int, y_low: int, y_high: int) -> None:
    """The vdd rails: met4 at both edges from the lower n-tap strip to the upper, each end on a met1-met4 stack
    on the strip."""
    stack = devices.via_stack(block.layout, "met1", "met4", RAIL_W / 1000, STRIP_H / 1000,
                              name=f"{block.design.name}_rail_stack")
    for x in (RAIL_X, width - RAIL_X):
        block.shape("met4.drawing", db.Box(x - RAIL_W // 2, y_low - STRIP_H // 2, x + RAIL_W // 2, y_high + STRIP_H // 2))
        for y in (y_low, y_high):
            block.insert(stack.cell, db.Trans(db.Vector(x - RAIL_W // 2, y - STRIP_H // 2)))


def _draw_links(block: _Block, upper: _Tier, lower: _Tier, flip: db.Trans, nets: list[str], width: int) -> None:
    """Each net shared by the tiers rises on met4 from its lower track to its upper one, a mirrored pair's nets
    at mirrored x, a net that is its own image on both halves. Each link stands at the x nearest its columns
    that keeps met4 space to every met4 drawn and keeps clear of the crossovers at the axis."""
    centre = width // 2
    space, via3, h = _nm("met4.space"), _nm("via3.size"), M4_W // 2
    taken = db.Region(block.top.begin_shapes_rec(block.layout.layer(*kit.layer("met4.drawing")))).merged()
    lowest = RAIL_X + RAIL_W // 2 + space + h
    highest = centre - BRIDGE_CLEAR
    done: set[str] = set()
    for net in nets:
        if net in done:
            continue
        image = upper.mirror[net]
        done |= {net, image}
        if image != net and upper.stack.channel.home.get(net) == "r":
            net, image = image, net
        y1 = (flip * db.Point(0, lower.stack.channel.track_at[(net, "l")])).y
        y2 = upper.stack.channel.track_at[(net, "l")]
        xs = upper.span.get((net, "l"), []) + lower.span.get((net, "l"), [])
        target = _snap(sum(xs) / len(xs)) if xs else highest
        grid = round(kit.GRID_UM * 1000)
        for step in range(0, 2 * (highest - lowest) // grid + 2):
            x = target + (step + 1) // 2 * grid * (1 if step % 2 else -1)
            if not lowest <= x <= highest:
                continue
            boxes = [db.Box(x - h, y1 - VIA_END, x + h, y2 + VIA_END)]
            boxes.append(db.Box(width - boxes[0].right, boxes[0].bottom, width - boxes[0].left, boxes[0].top))
            if (taken & db.Region([b.enlarged(space - 1, space - 1) for b in boxes])).is_empty():
                break
        else:
            raise SitlatchError(f"{block.design.name}: no room for the met4 link of {net} between the tiers")
        for b in boxes:
            block.shape("met4.drawing", b)
            for y in (y1, y2):
                block.cut("via3.drawing", b.center().x, y, via3)
        taken.insert(boxes)
        taken.merge()
        for tier in (upper, lower):
            tier.span.setdefault((net, "l"), []).append(x)
            tier.span.setdefault((image, "r"), []).append(width - x)
