"""Usage: python -m sitlatch.layoutcheck build/dtdc/dtdc.gds      (or a block name: dtdc)

The drawing is read from the GDS, never from the generator's intent.

It prints one line a miss and exits 1, or a summary and 0 when clean. It exits 2 when the drawing cannot be
judged (no or unreadable GDS, no single top cell, no input pair or latch found), so a check that cannot run
never passes.
"""

from __future__ import annotations

import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from sitlatch import SitlatchError, kit

ROOT = Path(__file__).resolve().parent.parent
INPUTS = ("inn", "inp")
LATCH = ("outn", "outp")
IMAGE = {"inn": "inp", "inp": "inn", "outn": "outp", "outp": "outn"}  # a label's image; others are their own
GRID_NM = round(kit.GRID_UM * 1000)
CONDUCTORS = ("poly", "tap", "licon1", "li1", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4",
              "via4", "met5")
CONNECTS = (("poly", "licon1"), ("sd", "licon1"), ("tap", "licon1"), ("licon1", "li1"), ("li1", "mcon"),
            ("mcon", "met1"), ("met1", "via"), ("via", "met2"), ("met2", "via2"), ("via2", "met3"),
            ("met3", "via3"), ("via3", "met4"), ("met4", "via4"), ("via4", "met5"))
LABELS = ("li1", "met1", "met2", "met3", "met4", "met5")
NAMED = -2  # Net.key of a labelled net


class CannotRun(SitlatchError):
    """The check cannot judge this drawing."""


@dataclass(frozen=True)
class Net:
    key: int  # KLayout's cluster id for a nameless net; NAMED for a labelled one (compared by name); -1 no net
    name: str  # the label's text, or "" for a nameless net

    def __str__(self) -> str:
        return self.name or (f"${self.key}" if self.key >= 0 else "(none)")


@dataclass(frozen=True)
class Gate:
    box: db.Box  # nm
    kind: str  # "n" or "p"
    implant: str  # "", "lvt" or "hvt"
    w: int  # nm
    l: int  # nm
    g: Net
    sd: tuple[Net, Net]  # left/bottom side first
    vertical: bool = True  # a vertical finger: source and drain left and right

    @property
    def flavour(self) -> str:
        return f"{'nfet' if self.kind == 'n' else 'pfet'}_01v8" + (f"_{self.implant}" if self.implant else "")

    @property
    def cx(self) -> float:
        return (self.box.left + self.box.right) / 2

    def where(self) -> str:
        c = self.box.center()
        return f"({c.x / 1000:.3f}, {c.y / 1000:.3f}) um"

    def shorted(self) -> bool:
        return self.g.key != -1 and self.g == self.sd[0] == self.sd[1]


class Drawing:
    """A GDS read and extracted: its layers (merged, flat, nm), nets and gates.

    Nets come from klayout.db.LayoutToNetlist over poly, source and drain diffusion (diff less poly), tap,
    licon, li, mcon, met1 to met5 and their vias. A net is named by its port labels on li or metal (several
    labels on one net mean a short) and is otherwise compared by identity. A gate is a piece of poly over
    diff, NMOS or PMOS by nwell, lvt or hvt by lvtn or hvtp, with W and L from its box (L along the
    direction of its source and drain)."""

    def __init__(self, path: Path) -> None:
        if not path.is_file():
            raise CannotRun(f"{path}: no such GDS")
        self.path = path
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as exc:
            raise CannotRun(f"{path}: not a readable GDS ({str(exc).splitlines()[0][:160]})") from None
        tops = self.layout.top_cells()
        if len(tops) != 1:
            raise CannotRun(f"{path}: {len(tops)} top cells, the check needs one")
        if abs(self.layout.dbu - 0.001) > 1e-12:
            raise CannotRun(f"{path}: database unit {self.layout.dbu} um, the check needs 0.001")
        self.top = tops[0]
        self.bbox = self.top.bbox()
        if self.bbox.empty():
            raise CannotRun(f"{path}: the top cell {self.top.name} is empty")
        self._regions: dict[str, db.Region] = {}
        self._extract()

    def region(self, name: str) -> db.Region:
        """A kit layer (drawing purpose), flattened and merged."""
        if name not in self._regions:
            index = self.layout.find_layer(*kit.layer(f"{name}.drawing"))
            reg = db.Region() if index is None else db.Region(self.top.begin_shapes_rec(index))
            self._regions[name] = reg.merged()
        return self._regions[name]

    def _extract(self) -> None:
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
        layers: dict[str, db.Region] = {}
        for name in CONDUCTORS + ("diff",):
            layers[name] = l2n.make_layer(self.layout.layer(*kit.layer(f"{name}.drawing")), name)
        layers["sd"] = layers["diff"] - layers["poly"]
        l2n.register(layers["sd"], "sd")
        for name in CONDUCTORS + ("sd",):
            l2n.connect(layers[name])
        for a, b in CONNECTS:
            l2n.connect(layers[a], layers[b])
        for metal in LABELS:
            text = l2n.make_text_layer(self.layout.layer(*kit.layer(f"{metal}.label")), f"{metal}_label")
            l2n.connect(layers[metal], text)
        l2n.extract_netlist()
        self.l2n, self.layers = l2n, layers
        self.gates = self._gates()

    def net(self, layer: str, x: int, y: int) -> Net:
        net = self.l2n.probe_net(self.layers[layer], db.Point(x, y))
        if net is None:
            return Net(-1, "")
        if net.name:
            return Net(NAMED, ",".join(sorted(net.name.split(","))))
        return Net(net.cluster_id, "")

    def _gates(self) -> list[Gate]:
        nwell, lvtn, hvtp = self.region("nwell"), self.region("lvtn"), self.region("hvtp")
        sd = self.region("diff") - self.region("poly")
        gates = []
        for polygon in (self.region("diff") & self.region("poly")).each():
            box = polygon.bbox()
            one = db.Region(polygon)
            sides = sd.interacting(one)
            c = box.center()
            horizontal = any(p.bbox().right <= box.left or p.bbox().left >= box.right for p in sides.each())
            if horizontal:  # source and drain to the left and right: vertical finger
                ends = ((box.left - 1, c.y), (box.right + 1, c.y))
                w, l = box.height(), box.width()
            else:
                ends = ((c.x, box.bottom - 1), (c.x, box.top + 1))
                w, l = box.width(), box.height()
            kind = "p" if not (one & nwell).is_empty() else "n"
            implant = "lvt" if not (one & lvtn).is_empty() else "hvt" if not (one & hvtp).is_empty() else ""
            gates.append(Gate(box, kind, implant, w, l, self.net("poly", c.x, c.y),
                              tuple(self.net("sd", x, y) for x, y in ends), horizontal))
        return sorted(gates, key=lambda g: (g.box.left, g.box.bottom))


def _um(nm: float) -> str:
    return f"{nm / 1000:.3f}"


def _runs(owners: list[str]) -> list[tuple[str, int]]:
    runs: list[tuple[str, int]] = []
    for o in owners:
        if runs and runs[-1][0] == o:
            runs[-1] = (o, runs[-1][1] + 1)
        else:
            runs.append((o, 1))
    return runs


def centroid_limit_nm(counts: tuple[int, int], pitch_nm: float) -> float:
    """The centroid difference allowed: a grid step, and for an odd finger count the least that one row allows
    (one gate pitch over the count) on top."""
    odd = [n for n in counts if n % 2]
    return GRID_NM + (pitch_nm / max(odd) if odd else 0.0)


def check_pair(d: Drawing, kind: str, inputs: tuple[str, str]) -> tuple[list[str], str]:
    """The misses and the summary of one polarity's input pair.

    The pair's gates must stand in one row on one common source. Read left to right, the runs of each
    device's gates must read the same both ways, start and end with the same device, and give each device
    gates on both sides of the row's centre ("not ABBA"). The gate centroids, weighted by gate area, must lie
    within centroid_limit_nm of each other ("centroid off"). The next gate past each end, within the row's
    largest gate pitch or across a diffusion break of the kit's least size, must be a dummy with its gate and
    both sides on one net and the fingers' W and L ("dummy missing"). One piece of tap of the right kind
    (p+ outside nwell for NMOS, n+ in nwell for PMOS) must have a hole that holds the pair, its dummies and
    their diffusion and no other gate but shorted ones ("guard ring open"). Two pieces that meet only at a
    corner point are not one piece. No gap is allowed in the ring, although signoff's DRC flags only a gap
    narrower than the tap space of 0.27 um."""
    label = f"{'NMOS' if kind == 'n' else 'PMOS'} input pair {inputs[0]}/{inputs[1]}"
    pair = [g for g in d.gates if g.kind == kind and g.g.name in inputs]
    if {g.g.name for g in pair} != set(inputs):
        raise CannotRun(f"{label}: gates on {', '.join(sorted({g.g.name for g in pair}) or ['neither'])} only")
    misses: list[str] = []
    sources = set.intersection(*({g.sd[0], g.sd[1]} for g in pair))
    sources.discard(Net(-1, ""))
    if len(sources) != 1:
        misses.append(f"not ABBA: {label}: its {len(pair)} gates share {len(sources)} source nets, not one")
        return misses, label
    (source,) = sources
    lo, hi = min(g.box.bottom for g in pair), max(g.box.top for g in pair)
    if any(g.box.top <= lo or g.box.bottom >= hi for g in pair) or \
            any(a.box.bottom != b.box.bottom or a.box.top != b.box.top for a, b in zip(pair, pair[1:])):
        misses.append(f"not ABBA: {label}: its gates do not stand in one row")
        return misses, label
    pair.sort(key=lambda g: g.cx)
    owners = [g.g.name for g in pair]
    runs = _runs(owners)
    order = ", ".join(f"{n} {o}" for o, n in runs)
    x1, x2 = pair[0].box.left, pair[-1].box.right
    mid = (x1 + x2) / 2
    both_sides = all(any(g.cx < mid for g in pair if g.g.name == o) and any(g.cx > mid for g in pair if g.g.name == o)
                     for o in inputs)
    names = [o for o, _ in runs]
    if not (runs[0][0] == runs[-1][0] and names == names[::-1] and both_sides):
        misses.append(f"not ABBA: {label}: gates read {order} from the left")

    # common centroid
    counts = tuple(owners.count(o) for o in inputs)
    pitches = [b.cx - a.cx for a, b in zip(pair, pair[1:])]
    limit = centroid_limit_nm(counts, min(pitches) if pitches else 0.0)
    cen = {}
    for o in inputs:
        mine = [g for g in pair if g.g.name == o]
        area = sum(g.box.area() for g in mine)
        cen[o] = (sum(g.box.area() * g.cx for g in mine) / area,
                  sum(g.box.area() * (g.box.bottom + g.box.top) / 2 for g in mine) / area)
    (ax, ay), (bx, by) = cen[inputs[0]], cen[inputs[1]]
    apart = ((ax - bx) ** 2 + (ay - by) ** 2) ** 0.5
    if apart > limit + 1e-6:
        misses.append(f"centroid off: {label}: centroids of {inputs[0]} and {inputs[1]} {_um(apart)} um apart "
                      f"(x {_um(ax)} : {_um(bx)} um), limit {_um(limit)} um ({counts[0]} and {counts[1]} fingers)")

    # dummies past both ends
    sd_out = kit.rule("licon.poly_space") + kit.rule("licon.size") + kit.rule("licon.diff_enc_one")
    reach = max(pitches + [pair[0].l + 1000 * (2 * sd_out + kit.rule("diff.space"))])
    row = [g for g in d.gates if g.kind == kind and g.box.top > lo and g.box.bottom < hi and g not in pair]
    dummies = []
    for side, end in (("left", pair[0]), ("right", pair[-1])):
        past = [g for g in row if (g.cx < end.cx if side == "left" else g.cx > end.cx)]
        near = min(past, key=lambda g: abs(g.cx - end.cx), default=None)
        ok = near is not None and abs(near.cx - end.cx) <= reach + 1e-6 and near.shorted() \
            and (near.w, near.l, near.implant) == (end.w, end.l, end.implant)
        if ok:
            dummies.append(near)
            continue
        found = "no gate" if near is None or abs(near.cx - end.cx) > reach + 1e-6 else (
            f"a gate g {near.g} sides {near.sd[0]}/{near.sd[1]}, W {_um(near.w)} x L {_um(near.l)} um")
        misses.append(f"dummy missing: {label}: {side} end (gate at {end.where()}): {found} within "
                      f"{_um(reach)} um past it, wants a shorted gate of W {_um(end.w)} x L {_um(end.l)} um")

    # tap ring
    members = pair + dummies
    body = db.Region([g.box for g in members])
    body = (d.region("diff").interacting(body) + body).merged()
    tap = d.region("tap") & d.region("nwell") if kind == "p" else d.region("tap") - d.region("nwell")

    # KLayout's default merge joins two pieces that meet only at a corner point into one polygon with a
    # hole. Merge with minimum coherence instead, so that only pieces sharing area or an edge form a ring.
    tap = tap.merged(True, 0)
    others = db.Region([g.box for g in d.gates if g not in members and not g.shorted()])
    closed = False
    for piece in tap.each():
        for h in range(piece.holes()):
            hole = db.Region(db.Polygon(list(piece.each_point_hole(h))))
            if (body - hole).is_empty() and (others & hole).is_empty():
                closed = True
    if not closed:
        bb = body.bbox()
        misses.append(f"guard ring open: {label}: no closed {'n+' if kind == 'p' else 'p+'} tap ring around "
                      f"({_um(bb.left)}, {_um(bb.bottom)}; {_um(bb.right)}, {_um(bb.top)}) um holding only the pair "
                      f"and its dummies")
    summary = (f"{label} ({pair[0].flavour}, W {_um(pair[0].w)} x L {_um(pair[0].l)} um fingers, {counts[0]} and "
               f"{counts[1]}): gates {order}; centroids {_um(apart)} um apart (limit {_um(limit)}); "
               f"dummies at both ends on {source}; {'n+' if kind == 'p' else 'p+'} tap ring closed")
    return misses, summary


def check_latch(d: Drawing, latch: tuple[str, str]) -> tuple[list[str], str]:
    """Every gate on a latch net must have its mirror image about the cell's vertical axis (the centre of its
    bounding box): a gate of the same kind, W and L whose nets are the images of its own, with outp and outn
    swapped, inp and inn swapped and a nameless net always mapped to the same one ("not mirrored")."""
    gates = [g for g in d.gates if {p for n in (g.g, *g.sd) for p in n.name.split(",")} & set(latch)]
    if not gates:
        raise CannotRun(f"no gate on the latch nets {'/'.join(latch)}")
    axis2 = d.bbox.left + d.bbox.right  # twice the axis, nm
    at = {(g.box.left, g.box.bottom, g.box.right, g.box.top): g for g in d.gates}
    image_of: dict[int, int] = {}  # nameless net -> its image (both ways)
    misses = []

    def image(net: Net) -> str:  # a net with several labels (a short) maps label by label
        return ",".join(sorted(IMAGE.get(p, p) for p in net.name.split(",")))

    def nets_match(g: Net, h: Net) -> bool:
        if g.name or h.name:
            return image(g) == h.name
        want = image_of.setdefault(g.key, h.key)
        image_of.setdefault(h.key, g.key)
        return want == h.key and image_of[h.key] == g.key

    for g in gates:
        box = (axis2 - g.box.right, g.box.bottom, axis2 - g.box.left, g.box.top)
        h = at.get(box)
        desc = f"{g.flavour} gate at {g.where()} (g {g.g}, sides {g.sd[0]}/{g.sd[1]}, W {_um(g.w)} x L {_um(g.l)} um)"
        if h is None:
            there = [o for o in d.gates if o.box.overlaps(db.Box(*box))]
            found = "; ".join(f"W {_um(o.w)} x L {_um(o.l)} um at {o.where()}" for o in there) or "nothing"
            misses.append(f"not mirrored: {desc}: no gate at its image about x = {_um(axis2 / 2)} um; found {found}")
            continue
        far = (h.sd[1], h.sd[0]) if g.vertical else h.sd  # a vertical finger's left side is its image's right
        sides_ok = nets_match(g.sd[0], far[0]) and nets_match(g.sd[1], far[1])
        if (h.kind, h.implant, h.w, h.l) != (g.kind, g.implant, g.w, g.l) or not nets_match(g.g, h.g) or not sides_ok:
            misses.append(f"not mirrored: {desc}: its image at {h.where()} is {h.flavour} g {h.g}, sides "
                          f"{h.sd[0]}/{h.sd[1]}, W {_um(h.w)} x L {_um(h.l)} um")
    return misses, f"latch: {len(gates)} gates on {'/'.join(latch)}, each with its image about x = {_um(axis2 / 2)} um"


def check(path: Path, inputs: tuple[str, str] = INPUTS, latch: tuple[str, str] = LATCH) -> tuple[list[str], list[str]]:
    """The misses and the summary lines of one drawing; CannotRun when it cannot be judged."""
    d = Drawing(path)
    misses, summary = [], []
    kinds = [k for k in ("n", "p") if any(g.kind == k and g.g.name in inputs for g in d.gates)]
    if not kinds:
        raise CannotRun(f"{path}: no gate on the input nets {'/'.join(inputs)} (labels missing?)")
    for kind in kinds:
        m, s = check_pair(d, kind, inputs)
        misses += m
        summary.append(s)
    m, s = check_latch(d, latch)
    return misses + m, summary + [s]


def main(argv: list[str] | None = None) -> int:
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 1:
        print("usage: python -m sitlatch.layoutcheck GDS|BLOCK", file=sys.stderr)
        return 2
    path = Path(args[0])
    if path.suffix.lower() not in (".gds", ".gds2") and "/" not in args[0]:
        path = ROOT / "build" / args[0] / f"{args[0]}.gds"
    try:
        misses, summary = check(path)
    except CannotRun as exc:
        print(f"layout check cannot run: {exc}")
        return 2
    for line in misses:
        print(line)
    if misses:
        print(f"layout check {path}: {len(misses)} misses")
        return 1
    print(f"layout check {path}: clean")
    for line in summary:
        print(f"  {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
