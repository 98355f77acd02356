"""Deliberate test fault dummy_removed (a planted fault, not product code): removes one dummy gate from the
GDS named on the command line (signoff's copy of the project). It flattens the top cell, takes the leftmost
gate (poly over diff) under lvtn outside nwell, which in the drawing of sitlatch.layout.blocks is the left
dummy of the NMOS input pair's row, and deletes the poly that forms it (finger and contact pad) and the
licon on that poly. The project's layout check must then print "dummy missing" and exit non-zero.

Usage: python3 tests/faults/dummy_removed.py build/dtdc/dtdc.gds
"""

import sys

import klayout.db as db

DIFF, POLY, LICON, NWELL, LVTN = (65, 20), (66, 20), (66, 44), (64, 20), (125, 44)


def main(path: str) -> int:
    ly = db.Layout()
    ly.read(path)
    top = ly.top_cell()
    top.flatten(True)

    def region(ld: tuple[int, int]) -> db.Region:
        index = ly.find_layer(*ld)
        return db.Region() if index is None else db.Region(top.shapes(index)).merged()

    gates = (region(DIFF) & region(POLY) & region(LVTN)) - region(NWELL)
    if gates.is_empty():
        print(f"dummy_removed: {path}: no lvt NMOS gate", file=sys.stderr)
        return 1
    first = min(gates.each(), key=lambda p: p.bbox().left)
    poly = region(POLY).interacting(db.Region(first))  # the finger with its pad, one merged piece
    for ld in (POLY, LICON):
        shapes = top.shapes(ly.find_layer(*ld))
        gone = [s for s in shapes.each() if not (db.Region(s.polygon) & poly).is_empty()
                and (ld == POLY or (db.Region(s.polygon) - poly).is_empty())]
        for s in gone:
            shapes.erase(s)
    ly.write(path)
    print(f"dummy_removed: deleted the poly of the gate at {first.bbox().center()} nm in {path}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1]))
