"""Block layouts composed from the project's primitives (sitlatch.layout.devices).

    sitlatch draw dtdc      ->  build/dtdc/dtdc.gds

First-cut placement, mirror-symmetric about the block's vertical axis (the ABBA input pair, dummies
and rings come with layout v2):

    n-tap strip  met1 = vdd  ================================================
    PMOS row     one nwell; vdd terminals rise on met2 to the strip, the others
                 fall on met4 (a met2-met4 stack on the terminal's bus) to their track
    channel      met3 tracks: vss shield | pair | shield | pair ... | shield | clk, clkb, tail, ltail
    NMOS row     vss terminals fall on met2 to the strip, the others rise on met2 to their track
    p-tap strip  met1 = vss  ================================================

Each row is drawn from the edge to the axis and mirrored: a pair (M1:M2) puts its first device on
the left and the second, mirrored, on the right; a device that serves both sides (the tails, the
clock inverter) is split in two halves in parallel, one each side. So every wire of a net has its
mirror image on the mirrored net (fn <-> fp, outn <-> outp, xn <-> xp, inn <-> inp), and a
net that serves both sides (clk, tail) is its own image. The two tracks of a pair lie next to each
other between vss shields, so each sees the same neighbours and the same column crossings; the one
asymmetry left is the pair's own crossing and one track pitch of column length. Ports: the left
net of a pair on the left edge, the right one on the right edge, other signals on the left edge,
all on met3; vdd and vss on the strips' met1.

Every terminal has its own vertical column, so no two columns of one layer meet, and met2 (NMOS)
and met4 (PMOS) columns cross the met3 tracks joined only where a via is drawn.
"""

from __future__ import annotations

import dataclasses
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from sitlatch import SitlatchError, kit
from sitlatch.design import Design, Device
from sitlatch.layout import devices

# Each row from the block's left edge to its axis: "A:B" a mirror pair (A left), "X/2" a device split in
# two halves, one each side of the axis.
ROWS = {
    "dtdc": {
        "n": ("MIN/2", "MRN1:MRN2", "MLN1:MLN2", "MS1:MS2", "M1:M2", "MT1/2"),
        "p": ("MIP/2", "MT2/2", "MRP1:MRP2", "MLP1:MLP2", "MC1:MC2", "MP1:MP2"),
    },
}
SUPPLY = {"n": "vss", "p": "vdd"}
TERMINALS = ("g", "s", "d")  # column order in a left-half slot; mirrored on the right

# Dimensions, nm
EDGE = 1000  # block edge to the rows: port ends of the tracks and the shields' vss columns
SLOT_GAP = 500  # device slot to the next: implants, diffusions, lvtn and met1 clear
N_PITCH = 500  # met2 column pitch in an NMOS slot
P_PITCH = 700  # column pitch in a PMOS slot: the met2-met4 stacks are 400 nm wide
COL_W = 300  # met2 column width: via1 (150) and via2 (200) enclosed
M4_W = 400  # met4 column width: via3 (200) enclosed by 65 and more
STACK_W, STACK_H = 400, 600  # met2-met4 stack: met3 and met4 minimum area 0.24 um2
VIA_END = 200  # a column runs this far past the centre of its end via
TRACK_H = 340  # met3 track height: via2 (200) enclosed by 65 and more
TRACK_PITCH = 640  # met3 space 300
CHANNEL_MARGIN = 700  # row extent to the first or last track centre
STRIP_H = 500  # tap strip height
STRIP_X = 300  # tap strip ends from the block's edges
STRIP_GAP = 400  # tap strip to the row's devices
PORT_W = 500  # port pin length at the end of a track
SHIELD_X = 600  # the shields' vss column, from each edge
CENTRE_GAP = 2400  # between the two halves: room for the crossovers of the pairs' tracks
JOG_W = 400  # met3 jog of a pair's first net at the axis
BRIDGE_X = 750  # met4 bridge of a pair's second net: its vias this far either side of the axis


@dataclass
class Placed:
    device: Device
    kind: str  # "n" or "p"
    mos: devices.Mos
    trans: db.Trans  # placement of the device cell, nm
    slot: tuple[int, int]  # x range of the slot, nm
    columns: dict[str, int]  # terminal -> column x, nm

    def bus(self, terminal: str) -> db.Box:
        """The terminal's met1 bus in block coordinates, nm."""
        box = self.mos.pin(terminal)
        return self.trans * db.Box(*(round(v * 1000) for v in (box.left, box.bottom, box.right, box.top)))


def _snap(value: float) -> int:
    grid = round(kit.GRID_UM * 1000)
    return int(round(value / grid)) * grid


def _kind(dev: Device) -> str:
    return "p" if kit.flavour(dev.flavour).is_p else "n"


class _Block:
    def __init__(self, design: Design) -> None:
        self.design = design
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(design.name)

    def shape(self, layer: str, box: db.Box) -> None:
        self.top.shapes(self.layout.layer(*kit.layer(layer))).insert(box)

    def cut(self, layer: str, x: int, y: int, size: int) -> None:
        h = size // 2
        self.shape(layer, db.Box(x - h, y - h, x - h + size, y - h + size))

    def insert(self, cell: db.Cell, trans: db.Trans) -> None:
        self.top.insert(db.CellInstArray(cell.cell_index(), trans))

    def port(self, name: str, layer: str, at: db.Point, box: db.Box) -> None:
        self.shape(f"{layer}.pin", box)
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
    rows_plan = ROWS.get(design.name)
    if rows_plan is None:
        raise SitlatchError(f"{design.name}: no placement in sitlatch.layout.blocks.ROWS")
    seen: list[str] = []
    rows: dict[str, list[tuple[Device, Device]]] = {}
    mirror: dict[str, str] = {}

    def pair_nets(a: str, b: str, where: str) -> None:
        for x, y in ((a, b), (b, a)):
            if mirror.setdefault(x, y) != y:
                raise SitlatchError(f"{design.name}: {where} maps net {x} to {y}, elsewhere to {mirror[x]}")

    for kind in ("n", "p"):
        rows[kind] = []
        for entry in rows_plan[kind]:
            if entry.endswith("/2"):
                names = [entry[:-2]]
            else:
                names = entry.split(":")
                if len(names) != 2:
                    raise SitlatchError(f"{design.name}: placement entry '{entry}' is neither 'A:B' nor 'X/2'")
            for name in names:
                if name not in by_name:
                    raise SitlatchError(f"{design.name}: placement names {name}, which {design.path} has not")
                if _kind(by_name[name]) != kind:
                    raise SitlatchError(f"{design.name}: {name} ({by_name[name].flavour}) placed in the {kind}MOS row")
                seen.append(name)
            if len(names) == 1:
                dev = by_name[names[0]]
                left, right = _half(dev, "a"), _half(dev, "b")
                for t in TERMINALS:
                    pair_nets(getattr(dev, t), getattr(dev, t), dev.name)
            else:
                left, right = by_name[names[0]], by_name[names[1]]
                if (left.flavour, left.w, left.l, left.nf) != (right.flavour, right.w, right.l, right.nf):
                    raise SitlatchError(f"{design.name}: mirror pair {entry} differs in flavour or size")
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


def _place_row(block: _Block, pairs: list[tuple[Device, Device]], kind: str, base_y: int) -> tuple[list[Placed], int]:
    """Place the left half, edge to axis, every device's bbox bottom on base_y; right half comes later."""
    pitch = P_PITCH if kind == "p" else N_PITCH
    placed = []
    x = EDGE
    for left, _ in pairs:
        mos = devices.mos(block.layout, left.flavour, left.w, left.l, left.nf,
                          name=f"{block.design.name}_{left.name}", gate_side="top" if kind == "p" else "bottom")
        bb = mos.bbox
        bw = _snap(bb.width() * 1000)
        slot_w = max(bw, 3 * pitch)
        trans = db.Trans(db.Vector(x + _snap((slot_w - bw) / 2) - _snap(bb.left * 1000), base_y - _snap(bb.bottom * 1000)))
        cols = {t: x + _snap((k + 0.5) * slot_w / 3) for k, t in enumerate(TERMINALS)}
        placed.append(Placed(left, kind, mos, trans, (x, x + slot_w), cols))
        x += slot_w + SLOT_GAP
    return placed, x - SLOT_GAP


def _mirrored(p: Placed, right: Device, width: int) -> Placed:
    trans = db.Trans(db.Trans.M90, db.Vector(width - p.trans.disp.x, p.trans.disp.y))
    return Placed(right, p.kind, p.mos, trans, (width - p.slot[1], width - p.slot[0]),
                  {t: width - x for t, x in p.columns.items()})


def _extent(placed: list[Placed]) -> tuple[int, int]:
    boxes = [p.trans * db.Box(*(round(v * 1000) for v in (p.mos.bbox.left, p.mos.bbox.bottom,
                                                            p.mos.bbox.right, p.mos.bbox.top))) for p in placed]
    return min(b.bottom for b in boxes), max(b.top for b in boxes)


def _sides(rows: dict[str, list[tuple[Device, Device]]]) -> tuple[set[str], set[str]]:
    """The nets met on the left half and on the right half."""
    left = {getattr(a, t) for kind in rows for a, _ in rows[kind] for t in TERMINALS}
    right = {getattr(b, t) for kind in rows for _, b in rows[kind] for t in TERMINALS}
    return left, right


def _tracks(rows: dict[str, list[tuple[Device, Device]]], mirror: dict[str, str]) -> list[tuple[str, ...]]:
    """Channel rows bottom to top: ("vss",) a shield; ("pair", a, b, 1 or 2) two mirrored nets between
    shields, a on the left half and b on the right (one row when neither crosses the axis, two rows with a
    crossover at the axis when they do); ("self", n) a net that is its own image. a is the net met first on
    a left-half device."""
    order: list[str] = []
    for kind in ("n", "p"):
        for left, _ in rows[kind]:
            for t in TERMINALS:
                net = getattr(left, t)
                if net not in SUPPLY.values() and net not in order:
                    order.append(net)
    left, right = _sides(rows)
    entries: list[tuple[str, ...]] = [("vss",)]
    done: set[str] = set()
    for net in order:
        image = mirror[net]
        if image != net and net not in done:
            crosses = net in left and net in right
            entries += [("pair", net, image, "2" if crosses else "1"), ("vss",)]
            done |= {net, image}
    entries += [("self", net) for net in order if mirror[net] == net]
    return entries


def draw(design: Design, outdir: Path) -> Path:
    """Draw design into outdir/NAME.gds and return the path. Fails loudly on a design it cannot draw."""
    rows, mirror = plan(design)
    block = _Block(design)
    for port in design.ports:
        if port not in mirror and port not in SUPPLY.values():
            raise SitlatchError(f"{design.name}: port '{port}' reaches no device terminal")

    strip_n_y = 0
    n_left, n_half = _place_row(block, rows["n"], "n", strip_n_y + STRIP_H + STRIP_GAP)
    _, n_top = _extent(n_left)
    entries = _tracks(rows, mirror)
    rows_used = sum(int(e[3]) if e[0] == "pair" else 1 for e in entries)
    channel_top = n_top + 2 * CHANNEL_MARGIN + (rows_used - 1) * TRACK_PITCH
    p_left, p_half = _place_row(block, rows["p"], "p", channel_top)
    p_bottom, p_top = _extent(p_left)
    strip_p_y = p_top + STRIP_GAP

    centre = max(n_half, p_half) + CENTRE_GAP // 2  # the axis
    width = 2 * centre
    n_row = n_left + [_mirrored(p, right, width) for p, (_, right) in zip(n_left, rows["n"])]
    p_row = p_left + [_mirrored(p, right, width) for p, (_, right) in zip(p_left, rows["p"])]

    for p in n_row + p_row:
        block.insert(p.mos.cell, p.trans)
        for t in TERMINALS:  # buses across the slot
            bus = p.bus(t)
            block.shape("met1.drawing", db.Box(p.slot[0], bus.bottom, p.slot[1], bus.top))

    # tap strips and the nwell over the PMOS row
    strip_w = (width - 2 * STRIP_X) / 1000
    ptap = devices.tap(block.layout, "p", strip_w, STRIP_H / 1000, name=f"{design.name}_ptap")
    ntap = devices.tap(block.layout, "n", strip_w, STRIP_H / 1000, name=f"{design.name}_ntap")
    block.insert(ptap.cell, db.Trans(db.Vector(STRIP_X, strip_n_y)))
    block.insert(ntap.cell, db.Trans(db.Vector(STRIP_X, strip_p_y)))
    well_enc = round(kit.rule("nwell.tap_enc") * 1000)
    block.shape("nwell.drawing", db.Box(STRIP_X - well_enc, p_bottom, width - STRIP_X + well_enc,
                                        strip_p_y + STRIP_H + well_enc))
    vss_box = db.Box(STRIP_X, strip_n_y, width - STRIP_X, strip_n_y + STRIP_H)
    vdd_box = db.Box(STRIP_X, strip_p_y, width - STRIP_X, strip_p_y + STRIP_H)
    block.port("vss", "met1", vss_box.center(), vss_box)
    block.port("vdd", "met1", vdd_box.center(), vdd_box)
    vss_y = strip_n_y + STRIP_H // 2

    # where each net's track runs: (net, side) -> y, side "l" or "r" of the axis
    track_at: dict[tuple[str, str], int] = {}
    shields: list[int] = []
    crossing: list[tuple[str, str, int, int]] = []
    home: dict[str, str] = {}  # the half where a pair's net has its port
    y = n_top + CHANNEL_MARGIN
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
                crossing.append((a, b, low, high))
        y += (int(e[3]) if e[0] == "pair" else 1) * TRACK_PITCH

    def track_y(net: str, x: int) -> int:
        return track_at[(net, "l" if x < centre else "r")]

    via1, via2, via3 = (round(kit.rule(f"{v}.size") * 1000) for v in ("via", "via2", "via3"))
    span: dict[tuple[str, str], list[int]] = {}

    for p in n_row:
        for t in TERMINALS:
            net, x = getattr(p.device, t), p.columns[t]
            yb = p.bus(t).center().y
            block.cut("via.drawing", x, yb, via1)
            if net == "vss":
                y1, y2 = vss_y, yb
                block.cut("via.drawing", x, y1, via1)
            else:
                y1, y2 = yb, track_y(net, x)
                block.cut("via2.drawing", x, y2, via2)
                span.setdefault((net, "l" if x < centre else "r"), []).append(x)
            block.shape("met2.drawing", db.Box(x - COL_W // 2, y1 - VIA_END, x + COL_W // 2, y2 + VIA_END))

    stack = devices.via_stack(block.layout, "met2", "met4", STACK_W / 1000, STACK_H / 1000, name=f"{design.name}_stack")
    for p in p_row:
        for t in TERMINALS:
            net, x = getattr(p.device, t), p.columns[t]
            yb = p.bus(t).center().y
            block.cut("via.drawing", x, yb, via1)
            if net == "vdd":
                y2 = strip_p_y + STRIP_H // 2
                block.cut("via.drawing", x, y2, via1)
                block.shape("met2.drawing", db.Box(x - COL_W // 2, yb - VIA_END, x + COL_W // 2, y2 + VIA_END))
            else:
                block.insert(stack.cell, db.Trans(db.Vector(x - STACK_W // 2, yb - STACK_H // 2)))
                ty = track_y(net, x)
                block.cut("via3.drawing", x, ty, via3)
                block.shape("met4.drawing", db.Box(x - M4_W // 2, ty - VIA_END, x + M4_W // 2, yb))
                span.setdefault((net, "l" if x < centre else "r"), []).append(x)

    # Track segments. A net that is its own image runs one track across its columns (edge to edge when it
    # is a port). A pair's nets run on their own halves; where they cross the axis, a's segments meet in
    # a met3 jog at the axis and b's in a met4 bridge over it.
    h = TRACK_H // 2
    for net in {n for n, _ in track_at}:
        own = mirror[net] == net
        for side in ("l", "r"):
            if own and side == "r":
                break
            xs = span.get((net, side), []) + (span.get((net, "r"), []) if own else [])
            crosses = any(net in (a, b) for a, b, _, _ in crossing)
            if not xs and not crosses:
                continue
            y = track_at[(net, side)]
            x1 = min(xs, default=centre) - VIA_END
            x2 = max(xs, default=centre) + VIA_END
            if crosses:
                is_a = any(net == a for a, _, _, _ in crossing)
                reach = JOG_W // 2 if is_a else BRIDGE_X - VIA_END
                if side == "l":
                    x2 = centre + reach if is_a else centre - reach
                else:
                    x1 = centre - reach if is_a else centre + reach
            is_port = net in design.ports and (own or side == home[net])
            if is_port and own:
                x1, x2 = 0, width
            elif is_port:
                x1, x2 = (0, x2) if side == "l" else (x1, width)
            block.shape("met3.drawing", db.Box(x1, y - h, x2, y + h))
            if is_port:
                pin = db.Box(x1, y - h, x1 + PORT_W, y + h) if side == "l" else db.Box(x2 - PORT_W, y - h, x2, y + h)
                block.port(net, "met3", pin.center(), pin)
    for a, b, low, high in crossing:
        block.shape("met3.drawing", db.Box(centre - JOG_W // 2, low - h, centre + JOG_W // 2, high + h))
        mid = (low + high) // 2
        for x, y in ((centre - BRIDGE_X, high), (centre + BRIDGE_X, low)):
            block.cut("via3.drawing", x, y, via3)
        path = db.Path([db.Point(centre - BRIDGE_X, high), db.Point(centre - BRIDGE_X, mid),
                        db.Point(centre + BRIDGE_X, mid), db.Point(centre + BRIDGE_X, low)], M4_W, VIA_END, VIA_END)
        block.top.shapes(block.layout.layer(*kit.layer("met4.drawing"))).insert(path)

    # vss shields, tied at both edges by a met2 column down to the p-tap strip
    for y in shields:
        block.shape("met3.drawing", db.Box(SHIELD_X - VIA_END, y - h, width - SHIELD_X + VIA_END, y + h))
        for x in (SHIELD_X, width - SHIELD_X):
            block.cut("via2.drawing", x, y, via2)
    for x in (SHIELD_X, width - SHIELD_X):
        block.cut("via.drawing", x, vss_y, via1)
        block.shape("met2.drawing", db.Box(x - COL_W // 2, vss_y - VIA_END, x + COL_W // 2, max(shields) + VIA_END))

    outdir.mkdir(parents=True, exist_ok=True)
    path = outdir / f"{design.name}.gds"
    tmp = path.with_suffix(".gds.tmp")
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    block.layout.write(str(tmp), options)
    tmp.replace(path)
    bb = block.top.dbbox()
    print(f"{design.name}: {len(design.devices)} devices, {bb.width():.2f} x {bb.height():.2f} um = {bb.area():.0f} um2")
    return path
