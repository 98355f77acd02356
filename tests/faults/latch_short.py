"""Fault build latch_short (a planted fault, not product code): draws metal between the two
latch outputs, outp and outn, in the GDS named on the command line (signoff's copy of the
project). A via stack from met1 to met4 stands on each output's port label, joined by a met4
strap, so the short adds no other connection. signoff's lvs must fail on it.

Usage: python3 tests/faults/latch_short.py build/dtdc/dtdc.gds
"""

import sys

import klayout.db as db

NETS = ("outp", "outn")
LABEL = (68, 5)  # met1.label
STACK = [  # (layer, datatype, half size in um) from met1 up to met4
    ((68, 20), 0.16), ((68, 44), 0.075), ((69, 20), 0.16), ((69, 44), 0.1),
    ((70, 20), 0.2), ((70, 44), 0.1), ((71, 20), 0.2),
]


def main(path: str) -> int:
    ly = db.Layout()
    ly.read(path)
    top = ly.top_cell()
    lab = ly.find_layer(*LABEL)
    if lab is None:
        print(f"latch_short: {path}: no met1 labels", file=sys.stderr)
        return 1
    points = {}
    for shape in top.shapes(lab).each():
        if shape.is_text() and shape.text_string in NETS:
            points[shape.text_string] = shape.text_trans.disp
    missing = [n for n in NETS if n not in points]
    if missing:
        print(f"latch_short: {path}: no label {', '.join(missing)} in the top cell", file=sys.stderr)
        return 1
    for (layer, dt), half in STACK:
        li = ly.layer(layer, dt)
        h = int(round(half / ly.dbu))
        for p in points.values():
            top.shapes(li).insert(db.Box(p.x - h, p.y - h, p.x + h, p.y + h))
    met4 = ly.layer(71, 20)
    a, b = points["outp"], points["outn"]
    w = int(round(0.4 / ly.dbu))
    top.shapes(met4).insert(db.Path([db.Point(a.x, a.y), db.Point(b.x, a.y), db.Point(b.x, b.y)], w))
    ly.write(path)
    print(f"latch_short: joined outp and outn on met4 in {path}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1]))
