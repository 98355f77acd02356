"""Deliberate test fault guard_ring_cut (a planted fault, not product code): removes one side of one guard ring
from the GDS named on the command line (signoff's copy of the project). It flattens the top cell, takes the
NMOS diffusion under lvtn outside nwell (the NMOS input pair's row in the drawing of sitlatch.layout.blocks),
and deletes the tap, licon, li and psdm of the nearest tap piece on its left that is at least as tall as that
diffusion: the left side of the pair's p+ ring. The project's layout check must then print "guard ring open"
and exit non-zero.

Usage: python3 tests/faults/guard_ring_cut.py build/dtdc/dtdc.gds
"""

import sys

from layout_fault import erase, read, region, run

DIFF, TAP, LICON, LI, PSDM, NWELL, LVTN = (65, 20), (65, 44), (66, 44), (67, 20), (94, 20), (64, 20), (125, 44)


def main(path: str) -> int:
    layout, top = read(path)
    row = ((region(layout, top, DIFF) & region(layout, top, LVTN)) - region(layout, top, NWELL)).bbox()
    if row.empty():
        print(f"guard_ring_cut: {path}: no lvt NMOS diffusion", file=sys.stderr)
        return 1
    taps = [s.bbox() for s in top.shapes(layout.find_layer(*TAP)).each()
            if s.bbox().right <= row.left and s.bbox().bottom <= row.bottom and s.bbox().top >= row.top
            and row.left - s.bbox().right < 2000]
    if not taps:
        print(f"guard_ring_cut: {path}: no tap piece left of the row at {row}", file=sys.stderr)
        return 1
    side = max(taps, key=lambda b: b.right)

    # the side with its implant
    cut = side.enlarged(125, 125)
    for layer in (TAP, LICON, LI, PSDM):
        erase(layout, top, layer, lambda s: cut.contains(s.bbox().p1) and cut.contains(s.bbox().p2))
    layout.write(path)
    print(f"guard_ring_cut: deleted the ring side {side} nm in {path}")
    return 0


if __name__ == "__main__":
    run(main, __doc__)
