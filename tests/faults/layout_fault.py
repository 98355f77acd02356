"""GDS code shared by the deliberate test faults (planted faults, not product code)."""

import sys
from collections.abc import Callable

import klayout.db as db

Layer = tuple[int, int]


def read(path: str, flatten: bool = True) -> tuple[db.Layout, db.Cell]:
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    if flatten:
        top.flatten(True)
    return layout, top


def region(layout: db.Layout, top: db.Cell, layer: Layer) -> db.Region:
    index = layout.find_layer(*layer)
    return db.Region() if index is None else db.Region(top.shapes(index)).merged()


def erase(layout: db.Layout, top: db.Cell, layer: Layer, doomed: Callable[[db.Shape], bool]) -> None:
    index = layout.find_layer(*layer)
    if index is None:
        return
    shapes = top.shapes(index)
    for shape in [s for s in shapes.each() if doomed(s)]:
        shapes.erase(shape)


def run(main: Callable[[str], int], usage: str) -> None:
    if len(sys.argv) != 2:
        print(usage, file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1]))
