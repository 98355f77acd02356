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
    for gates and "S", "dA", "dB" for strips. A stands at both ends and B in the middle, and the diffusion breaks
    where an odd run of one device ends on a drain:

        nf even, nf/2 even   D A..A B..B B..B A..A D
        nf even, nf/2 odd    D A..A | B..B B..B | A..A D
        nf odd, k even       D A..A B..B | A B | B..B A..A D          k = (nf - 1)/2
        nf odd, k odd        D A..A | B..B | A B | B..B | A..A D

    An odd count cannot be split evenly about the centre. Its odd finger of each device stands next to the
    centre, A on the left, so the two centroids lie one gate pitch over nf apart."""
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
         pad: float = 0.0, cross: bool = True, gate_cross: bool = True) -> Group:
    """The ABBA row of the pair a:b (equal flavour, size and source; a's nets other than b's), B's gate and drain
    bars next to the diffusion and A's beyond. The gate bars run the whole row, and with full_drain the drain bars
    do too. The row leaves pad um of room at each end, inside the ring, for the columns of a short row. With cross, the two drain bars change levels at the row's centre, so that both drains are drawn alike. Where
    a strip stands in the way of the crossing, the drains are layered instead, with A's bar the far one. With
    gate_cross the gate bars change levels there too (one finger each has nothing to cross), else A's is the
    far one and couples more to the tap strip beyond it."""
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
                              reach=pad, cross=(a.d, b.d) if cross else None,
                              gate_cross=(a.g, b.g) if gate_cross and a.nf > 1 else None)
    except SitlatchError:
        if not (cross or gate_cross):
            raise
        if layout.has_cell(name):  # no room for a crossing: the gates layered first, then the drains too
            layout.delete_cell(layout.cell(name).cell_index())
        if gate_cross:
            return abba(layout, a, b, kind, name, full_drain, pad, cross, gate_cross=False)
        return abba(layout, a, b, kind, name, full_drain, pad, cross=False, gate_cross=False)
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
