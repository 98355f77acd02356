"""Matched placement of layout v2: the common-centroid ABBA row of an input pair, a dummy at each end, in a
tap ring. sitlatch.layout.blocks places the group at the block's axis; the rest of the block is mirrored about
that axis as before (the latch among it).

An input pair A:B (A = the pair's left device in sitlatch.layout.blocks.ROWS, B its image) of nf fingers each
is drawn on one row of fingers (sitlatch.layout.devices.mos_row), A at both ends and B in the middle, one
dummy finger at each end on the pair's common source. The row's geometry is its own mirror image; where the
fingers of one device cannot share a diffusion with the next (an odd run ends on a drain), the diffusion
breaks. Reading the gates from the left:

    nf even, nf/2 even   D A..A B..B B..B A..A D           one diffusion
    nf even, nf/2 odd    D A..A | B..B B..B | A..A D         nf=10: D A5 | B10 | A5 D
    nf odd,  k=(nf-1)/2  D A..A B..B | A B | B..B A..A D   k even
                         D A..A | B..B | A B | B..B | A..A D   k odd (nf=7: D A3 | B3 | A B | B3 | A3 D)

An even count puts each device's centroid exactly on the row's centre. An odd one cannot be split evenly
about the centre; its odd finger of each device stands next to the centre, A on the left and B on the right,
one finger pitch apart, so the two centroids lie pitch/nf apart, the least that one row allows. A sizing with
even finger counts removes the difference.

Bars (sitlatch.layout.devices.mos_row): B's gate and drain on the levels next to the diffusion, A's beyond,
the drains changing levels at the centre (a met1 jog of A's, a met2 bridge of B's over it) where the strips
leave room: both drain bars then run the whole row, each on the far level over one half and the near level
over the other, A's strips rising over B's near bar on met2 jumpers on the left half and B's over A's on the
right, so that the two drains are drawn alike (in the first try, with A's bar far and B's near, the wiring
outside the group loaded gn 13% more than gp);
the source's bus next to the diffusion on the gate side. The gate bars run the whole row (A's fingers pass
under B's bar in poly), so that the gate columns may stand clear of the crossovers at the axis; the drain
bars run over their own strips, or, where that leaves a column no place (short runs), the whole row, A's
drain strips then rising over B's bar on met2 jumpers. The block connects the group like a mirror pair: A's
columns on the left half land on A's bars, B's columns at the mirrored x on B's, so the wiring outside the
group stays mirror-symmetric with A and B exchanged.
"""

from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from sitlatch import SitlatchError, kit
from sitlatch.design import Device
from sitlatch.layout import devices

TERMINALS = ("g", "s", "d")
RING_W = 0.29  # tap ring width, um: licon 0.17 with 0.06 of tap each side
RING_SPACE = kit.rule("diff.space")  # ring's tap to the row's diffusion, um (difftap.3)


def plan(nf: int) -> list[tuple[list[str], str]]:
    """The row's diffusions left to right: (gate roles, role of the first strip), roles "A", "B", "D" (a dummy)
    for gates and "S", "dA", "dB" for strips."""
    if not isinstance(nf, int) or nf < 1:
        raise SitlatchError(f"ABBA row: nf = {nf!r}; a whole number of fingers, at least 1")
    if nf % 2 == 0:
        h = nf // 2
        if h % 2 == 0:
            return [(["D"] + ["A"] * h + ["B"] * nf + ["A"] * h + ["D"], "S")]
        return [(["D"] + ["A"] * h, "S"), (["B"] * nf, "S"), (["A"] * h + ["D"], "dA")]
    k = (nf - 1) // 2
    if k == 0:
        return [(["D"], "S"), (["A", "B"], "dA"), (["D"], "S")]
    if k % 2 == 0:
        return [(["D"] + ["A"] * k + ["B"] * k, "S"), (["A", "B"], "dA"), (["B"] * k + ["A"] * k + ["D"], "S")]
    return [(["D"] + ["A"] * k, "S"), (["B"] * k, "S"), (["A", "B"], "dA"), (["B"] * k, "dB"), (["A"] * k + ["D"], "dA")]


@dataclass(frozen=True)
class Group:
    """An input pair drawn as one ABBA row. Coordinates in um, in the row cell's own frame."""

    a: Device
    b: Device
    kind: str  # "n" or "p"
    row: devices.Row
    roles: tuple[str, ...]  # gate roles left to right
    centre: float  # x of the row's axis of symmetry
    diff: db.DBox  # extent of the row's diffusions
    ring: db.DBox  # outer edge of the ring's tap (left, right and far side) with the strip side open
    pad: float = 0.0  # room between the row's ends and the ring, um

    def pin(self, member: str, terminal: str) -> db.DBox:
        """The met1 bar of a member's ("a" or "b") terminal on its own half (a crossed drain has one a half)."""
        dev = self.a if member == "a" else self.b
        bars = self.row.terminals[getattr(dev, terminal)]
        return bars[0] if member == "a" else bars[-1]

    @property
    def half_width(self) -> float:
        """From the left edge of the ring's implant to the axis."""
        return self.centre - (self.ring.left - kit.rule("implant.diff_enc"))


def abba(layout: db.Layout, a: Device, b: Device, kind: str, name: str, full_drain: bool = False,
         pad: float = 0.0, cross: bool = True) -> Group:
    """The ABBA row of the pair a:b (equal flavour, size and source; a's nets other than b's); with
    full_drain, the drain bars along the whole row; pad um of room between the row and the ring at each end,
    the whole-row bars running over it (for the columns of a short row); with cross, the two drain bars change
    levels at the row's centre (refused where a strip stands there)."""
    if (a.flavour, a.w, a.l, a.nf) != (b.flavour, b.w, b.l, b.nf):
        raise SitlatchError(f"{a.name}|{b.name}: an ABBA pair needs equal flavour and size")
    if a.s != b.s or a.b != b.b:
        raise SitlatchError(f"{a.name}|{b.name}: an ABBA pair needs one source and one body")
    if len({a.g, a.d, b.g, b.d, a.s}) != 5:
        raise SitlatchError(f"{a.name}|{b.name}: gates, drains and source must be five different nets")
    wf = a.w / a.nf
    if abs(wf / kit.GRID_UM - round(wf / kit.GRID_UM)) > 1e-6:
        raise SitlatchError(f"{a.name}|{b.name}: finger width {a.w}/{a.nf} um is off the grid")
    nets = {"A": a.g, "B": b.g, "D": a.s, "S": a.s, "dA": a.d, "dB": b.d}
    drain_of = {a.g: a.d, b.g: b.d}
    segments, roles = [], []
    for gate_roles, first in plan(a.nf):
        gates = [nets[r] for r in gate_roles]
        segments.append((devices.strip_nets(gates, nets[first], a.s, drain_of), gates))
        roles += gate_roles
    levels = {b.g: 1, b.d: 1, a.g: 2, a.d: 2}
    try:
        row = devices.mos_row(layout, a.flavour, round(wf, 6), a.l, segments, a.s, levels,
                              gate_side="top" if kind == "p" else "bottom", name=name,
                              full=frozenset({a.g, b.g, a.d, b.d} if full_drain or cross else {a.g, b.g}),
                              reach=pad, cross=(a.d, b.d) if cross else None)
    except SitlatchError:
        if not cross:
            raise
        if layout.has_cell(name):  # no room for the drains' crossing: the drains layered, A's bar far
            layout.delete_cell(layout.cell(name).cell_index())
        return abba(layout, a, b, kind, name, full_drain, pad, cross=False)
    diff = db.DBox()
    for d in row.diffs:
        diff += d
    centre = round((diff.left + diff.right) / 2, 6)
    g_centres = [(box.left + box.right) / 2 for _, box in row.gates]
    if any(abs(x + y - 2 * centre) > 1e-6 for x, y in zip(g_centres, reversed(g_centres))):
        raise SitlatchError(f"{a.name}|{b.name}: the row's gates are not symmetric about its centre")
    s, t = RING_SPACE, RING_W
    far = diff.top + s + t if kind == "n" else diff.bottom - s - t
    ring = db.DBox(diff.left - pad - s - t, min(diff.bottom, far), diff.right + pad + s + t, max(diff.top, far))
    return Group(a, b, kind, row, tuple(roles), centre, diff, ring, pad)


def ring(layout: db.Layout, group: Group, strip_edge: float, name: str) -> devices.Prim:
    """The group's tap ring in the row cell's frame (p+ around NMOS, n+ around PMOS): left, right and the side
    away from the row's tap strip; strip_edge (the strip's edge nearest the row, same frame) closes it, the
    sides reaching half a ring width into the strip."""
    s = RING_SPACE
    inner = db.DBox(group.diff.left - s - group.pad, group.diff.bottom - s, group.diff.right + s + group.pad,
                    group.diff.top + s)
    if group.kind == "n":
        reach = inner.bottom - strip_edge + RING_W / 2
        inner = db.DBox(inner.left, strip_edge, inner.right, inner.top)
        open_side = "bottom"
    else:
        reach = strip_edge - inner.top + RING_W / 2
        inner = db.DBox(inner.left, inner.bottom, inner.right, strip_edge)
        open_side = "top"
    if reach < RING_W / 2 - 1e-9:
        raise SitlatchError(f"{group.a.name}|{group.b.name}: the tap strip at {strip_edge} um overlaps the ring")
    return devices.tap_ring(layout, "p" if group.kind == "n" else "n", inner, RING_W, open_side,
                            round(RING_W / 2, 3), name=name)
