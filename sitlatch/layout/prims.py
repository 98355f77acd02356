"""Test cells of the layout primitives, one GDS each, for DRC and LVS against tests/cases/prims/CELL.spice.

    python -m sitlatch.layout.prims build/prims

Each MOS cell holds one device and its body tap (a tap beside it, or a guard ring around it), with
the ports d g s b labelled on met1 in the top cell. The via cell is an nfet whose drain and gate are taken
up to met3 through via stacks (met1 to met3 on the drain, li to met3 on the gate).
"""

from __future__ import annotations

import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from sitlatch import SitlatchError, kit
from sitlatch.layout import devices

TAP_GAP_UM = 0.30  # diffusion to body tap: difftap.3 (0.27) and the two implants side by side
RING_MARGIN_UM = 0.20  # device extent to the ring's inside: met1, li and implant clear


@dataclass(frozen=True)
class Case:
    flavour: str
    w: float
    l: float
    nf: int
    ring: bool = False
    gate_side: str = "bottom"

    @property
    def cell(self) -> str:
        side = "_gtop" if self.gate_side == "top" else ""
        return f"{self.flavour}_w{devices._fmt(self.w)}_l{devices._fmt(self.l)}_nf{self.nf}{side}"


CASES = (
    Case("nfet_01v8", 1.0, 0.15, 1),
    Case("nfet_01v8", 4.0, 0.15, 4, ring=True),
    Case("nfet_01v8", 2.0, 0.15, 2, gate_side="top"),
    Case("nfet_01v8_lvt", 8.0, 0.5, 2),
    Case("pfet_01v8", 2.0, 0.15, 2, ring=True),
    Case("pfet_01v8_lvt", 2.0, 0.35, 1),
    Case("pfet_01v8", 4.0, 0.25, 2),
    Case("pfet_01v8_hvt", 1.0, 0.15, 2, ring=True, gate_side="top"),
)
VIA_CELL = "via_stacks_nfet_01v8"
VIA_STACK_UM = 0.5  # square stacks: met3's minimum area (0.24 um2) sets the side
GATE_STACK_GAP_UM = 0.13  # G bar to the gate's stack: li (0.17) clear of the gate's li bar


def label(cell: db.Cell, text: str, box: db.DBox) -> None:
    """A port: a met1 pin rectangle over box and a met1 label text at its centre, in this (top) cell."""
    layout = cell.layout()
    cell.shapes(layout.layer(*kit.layer("met1.pin"))).insert(box)
    cell.shapes(layout.layer(*kit.layer("met1.label"))).insert(db.DText(text, box.center().x, box.center().y))


def mos_cell(layout: db.Layout, case: Case, name: str | None = None) -> tuple[db.Cell, devices.Mos]:
    """The device of case with its body tap or ring, ports d g s b labelled."""
    name = name or case.cell
    top = layout.create_cell(name)
    dev = devices.mos(layout, case.flavour, case.w, case.l, case.nf, name=f"{name}_m1", gate_side=case.gate_side)
    top.insert(db.DCellInstArray(dev.cell.cell_index(), db.DTrans()))
    kind = "n" if kit.flavour(case.flavour).is_p else "p"
    if case.ring:
        inner = dev.bbox.enlarged(RING_MARGIN_UM, RING_MARGIN_UM)
        inner = db.DBox(*(kit.snap(v) for v in (inner.left, inner.bottom, inner.right, inner.top)))
        body = devices.guard_ring(layout, kind, inner, name=f"{name}_ring")
        top.insert(db.DCellInstArray(body.cell.cell_index(), db.DTrans()))
        body_box = body.pin("b")
    else:
        tap_w, tap_h = 0.29, max(0.41, dev.diff.height())
        body = devices.tap(layout, kind, tap_w, tap_h, name=f"{name}_tap")
        at = db.DTrans(db.DVector(kit.snap(dev.diff.left - TAP_GAP_UM - tap_w), dev.diff.bottom))
        top.insert(db.DCellInstArray(body.cell.cell_index(), at))
        body_box = at * body.pin("b")
    for port in ("d", "g", "s"):
        label(top, port, dev.pin(port))
    label(top, "b", body_box)
    return top, dev


def via_cell(layout: db.Layout) -> db.Cell:
    """An nfet_01v8 1/0.15 with its drain taken up to met3 by a met1-met3 stack standing on the D bus, and its
    gate by an li-met3 stack hung below the G bar on a met1 bridge (LVS needs a device to compare)."""
    case = Case("nfet_01v8", 1.0, 0.15, 1)
    top, dev = mos_cell(layout, case, name=VIA_CELL)
    d_bus, g_bar = dev.pin("d"), dev.pin("g")
    side = VIA_STACK_UM
    d_stack = devices.via_stack(layout, "met1", "met3", side, side, name=f"{VIA_CELL}_d")
    g_stack = devices.via_stack(layout, "li", "met3", side, side, name=f"{VIA_CELL}_g")
    x = kit.snap(d_bus.center().x - side / 2)
    top.insert(db.DCellInstArray(d_stack.cell.cell_index(), db.DTrans(db.DVector(x, d_bus.bottom))))
    g_at = db.DVector(kit.snap(g_bar.center().x - side / 2), kit.snap(g_bar.bottom - GATE_STACK_GAP_UM - side))
    top.insert(db.DCellInstArray(g_stack.cell.cell_index(), db.DTrans(g_at)))
    bridge = db.DBox(g_at.x, g_at.y + side, g_at.x + side, g_bar.bottom)
    top.shapes(layout.layer(*kit.layer("met1.drawing"))).insert(bridge)
    return top


def write_all(outdir: Path) -> list[Path]:
    outdir.mkdir(parents=True, exist_ok=True)
    written = []
    for build, name in [((lambda lay, c=c: mos_cell(lay, c)[0]), c.cell) for c in CASES] + [(via_cell, VIA_CELL)]:
        layout = db.Layout()
        layout.dbu = 0.001
        top = build(layout)
        path = outdir / f"{name}.gds"
        layout.write(str(path))
        written.append(path)
        print(f"{path}: {top.name}, {top.dbbox().width():.3f} x {top.dbbox().height():.3f} um")
    return written


def main(argv: list[str] | None = None) -> int:
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 1:
        print("usage: python -m sitlatch.layout.prims OUTDIR", file=sys.stderr)
        return 2
    try:
        write_all(Path(args[0]))
    except SitlatchError as exc:
        print(f"prims: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
