"""Deliberate test fault latch_short (a planted fault, not product code): draws metal between the
two latch outputs, outp and outn, in the GDS named on the command line (signoff's copy of the
project). A via stack from the port label's metal (met1, met2 or met3) up to met4 stands on each
output's label, and a met4 strap joins the two. signoff's lvs must fail on it.

Usage: python3 tests/faults/latch_short.py build/dtdc/dtdc.gds
"""

import sys

import klayout.db as db

from layout_fault import read, run

NETS = ("outp", "outn")
LABELS = {(68, 5): "met1", (69, 5): "met2", (70, 5): "met3"}
# (metal or cut layer, half size in um), from met1 up to met4
STACK = [
    ("met1", (68, 20), 0.16), ("via", (68, 44), 0.075), ("met2", (69, 20), 0.16), ("via2", (69, 44), 0.1),
    ("met3", (70, 20), 0.2), ("via3", (70, 44), 0.1), ("met4", (71, 20), 0.2),
]
ORDER = [name for name, _, _ in STACK]


def main(path: str) -> int:
    ly, top = read(path, flatten=False)
    points = {}
    for (layer, dt), metal in LABELS.items():
        index = ly.find_layer(layer, dt)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text() and shape.text_string in NETS:
                points[shape.text_string] = (shape.text_trans.disp, metal)
    missing = [n for n in NETS if n not in points]
    if missing:
        print(f"latch_short: {path}: no label {', '.join(missing)} on met1-met3 in the top cell", file=sys.stderr)
        return 1
    for point, metal in points.values():
        for name, (layer, dt), half in STACK[ORDER.index(metal):]:
            h = int(round(half / ly.dbu))
            top.shapes(ly.layer(layer, dt)).insert(db.Box(point.x - h, point.y - h, point.x + h, point.y + h))
    # the strap rises from each label to 1 um over the cell and crosses there, clear of the cell's own met4
    # (a label lies at the cell's edge, outside its columns)
    met4 = ly.layer(71, 20)
    a, b = points["outp"][0], points["outn"][0]
    w = int(round(0.4 / ly.dbu))
    y = top.bbox().top + int(round(1.0 / ly.dbu))
    top.shapes(met4).insert(db.Path([a, db.Point(a.x, y), db.Point(b.x, y), b], w))
    ly.write(path)
    print(f"latch_short: joined outp and outn on met4 in {path}")
    return 0


if __name__ == "__main__":
    run(main, __doc__)
