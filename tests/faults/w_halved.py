"""Deliberate test fault w_halved (a planted fault, not product code): halves the width of one input device in a
copy of the block, in its GDS and in its schematic netlist alike, so that the copy is one consistent design whose
input pair is unequal. The offset rows must then fail.

In the GDS every finger of the device (its gates: poly over diffusion of the device's kind and flavour, on its gate
net) keeps the lower half of its channel; the diffusion over the upper half is removed under the poly only, so
both source and drain strips, their contacts and the implants stay as drawn. In the netlist the device's W is
halved on its instance line.

Usage: .venv/bin/python tests/faults/w_halved.py build/dtdc/dtdc.gds build/dtdc/dtdc.spice M1
"""

import re
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from sitlatch import kit  # noqa: E402
from sitlatch.layoutcheck import CannotRun, Drawing  # noqa: E402

GRID = round(kit.GRID_UM * 1000)


class Refused(Exception):
    pass


def instance(netlist: str, device: str) -> tuple[int, list[str]]:
    """The line number and the words of the device's instance line (continuation lines joined)."""
    lines = netlist.splitlines()
    for i, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() == f"x{device.lower()}":
            j = i + 1
            while j < len(lines) and lines[j].startswith("+"):
                words += lines[j][1:].split()
                j += 1
            return i, words
    raise Refused(f"no instance X{device} in the netlist")


def halve_netlist(text: str, device: str) -> tuple[str, str, str]:
    """The netlist with the device's W halved, its gate net and its flavour."""
    i, words = instance(text, device)
    if len(words) < 6:
        raise Refused(f"X{device}: an instance line without terminals and model")
    gate, model = words[2], words[5]
    flavour = model.split("__")[-1]
    lines = text.splitlines(keepends=True)
    found = re.search(r"\bW=([0-9.eE+-]+)", lines[i])
    if not found:
        raise Refused(f"X{device}: no W= on its first line")
    width = float(found.group(1))
    lines[i] = lines[i][:found.start(1)] + f"{width / 2:g}" + lines[i][found.end(1):]
    return "".join(lines), gate, flavour


def narrow_gds(path: Path, gate_net: str, flavour: str) -> int:
    """Keeps the lower half of the channel of every gate of that flavour on gate_net; returns the gate count."""
    try:
        drawing = Drawing(path)
    except CannotRun as exc:
        raise Refused(str(exc)) from None
    gates = [g for g in drawing.gates if g.g.name == gate_net and g.flavour == flavour]
    if not gates:
        raise Refused(f"{path}: no {flavour} gate on {gate_net}")
    cut = db.Region()
    for g in gates:
        b = g.box
        if g.vertical:
            keep = (b.height() // 2) // GRID * GRID
            cut.insert(db.Box(b.left, b.bottom + keep, b.right, b.top))
        else:
            keep = (b.width() // 2) // GRID * GRID
            cut.insert(db.Box(b.left + keep, b.bottom, b.right, b.top))
    layout, top = drawing.layout, drawing.top
    top.flatten(True)
    diff = layout.find_layer(*kit.layer("diff.drawing"))
    narrowed = db.Region(top.shapes(diff)).merged() - cut
    top.shapes(diff).clear()
    top.shapes(diff).insert(narrowed)
    layout.write(str(path))
    return len(gates)


def main(argv: list[str]) -> int:
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    gds, netlist, device = Path(argv[0]), Path(argv[1]), argv[2]
    try:
        text, gate, flavour = halve_netlist(netlist.read_text(), device)
        count = narrow_gds(gds, gate, flavour)
    except (Refused, OSError) as exc:
        print(f"w_halved: {exc}", file=sys.stderr)
        return 1
    netlist.write_text(text)
    print(f"w_halved: {device} ({flavour} on {gate}) halved: {count} fingers in {gds}, W in {netlist}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
