"""Deliberate test fault dummy_removed (a planted fault, not product code): removes one dummy gate from the
GDS named on the command line (signoff's copy of the project). It flattens the top cell, takes the leftmost
gate (poly over diff) under lvtn outside nwell, which in the drawing of sitlatch.layout.blocks is the left
dummy of the NMOS input pair's row, and deletes the poly that forms it (finger and contact pad) and the
licon on that poly. The project's layout check must then print "dummy missing" and exit non-zero.

Usage: python3 tests/faults/dummy_removed.py build/dtdc/dtdc.gds
"""

import sys

import klayout.db as db

from layout_fault import erase, read, region, run

DIFF, POLY, LICON, NWELL, LVTN = (65, 20), (66, 20), (66, 44), (64, 20), (125, 44)


def main(path: str) -> int:
    layout, top = read(path)
    gates = (region(layout, top, DIFF) & region(layout, top, POLY) & region(layout, top, LVTN)) \
        - region(layout, top, NWELL)
    if gates.is_empty():
        print(f"dummy_removed: {path}: no lvt NMOS gate", file=sys.stderr)
        return 1
    first = min(gates.each(), key=lambda p: p.bbox().left)

    # the finger with its pad is one merged piece
    poly = region(layout, top, POLY).interacting(db.Region(first))
    erase(layout, top, POLY, lambda s: not (db.Region(s.polygon) & poly).is_empty())
    erase(layout, top, LICON, lambda s: not (db.Region(s.polygon) & poly).is_empty()
          and (db.Region(s.polygon) - poly).is_empty())
    layout.write(path)
    print(f"dummy_removed: deleted the poly of the gate at {first.bbox().center()} nm in {path}")
    return 0


if __name__ == "__main__":
    run(main, __doc__)
