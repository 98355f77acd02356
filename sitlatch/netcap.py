"""Capacitance of each net in an extracted netlist, and the imbalance of mirrored net pairs.

    python -m sitlatch.netcap build/signoff/dtdc/netlists/dtdc.spice fn:fp outn:outp xn:xp inn:inp

Magic's extraction splits a net into pieces named NET__... (with resistors between them); each
piece counts for its net. Every capacitor line (C name node node value) adds its value to both of its
nets' totals and to the coupling between them. A capacitor to ground (node 0) counts for the net
alone. For each pair a:b, prints both totals and every coupling that differs between a and b, taken
through the mirror (a to x against b to x's image), largest difference first.

A capacitor line that does not parse, a pair net with no capacitance, or a missing file fails.
"""

from __future__ import annotations

import re
import sys
from collections import defaultdict
from pathlib import Path

from sitlatch import SitlatchError

_SCALE = {"": 1.0, "f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
_VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


def net_of(node: str) -> str:
    return node.split("__", 1)[0].lower()


def value_fF(text: str, where: str) -> float:
    m = _VALUE.match(text)
    unit = m.group(2).lower() if m else ""
    if not m or (unit and unit[0] not in _SCALE) or unit.startswith("meg"):
        raise SitlatchError(f"{where}: capacitance '{text}' does not parse")
    return float(m.group(1)) * _SCALE[unit[:1]] * 1e15


def read(path: Path) -> dict[tuple[str, str], float]:
    """Coupling in fF between nets, both orders; (net, "0") for capacitance to ground."""
    if not path.is_file():
        raise SitlatchError(f"{path}: no such netlist")
    cc: dict[tuple[str, str], float] = defaultdict(float)
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line[:1] in ("C", "c"):
            continue
        parts = line.split()
        where = f"{path}:{number}"
        if len(parts) < 4:
            raise SitlatchError(f"{where}: capacitor line with {len(parts)} fields: '{line.strip()}'")
        a, b = net_of(parts[1]), net_of(parts[2])
        v = value_fF(parts[3], where)
        if a == b:
            continue
        cc[(a, b)] += v
        cc[(b, a)] += v
    return dict(cc)


def total(cc: dict[tuple[str, str], float], net: str) -> float:
    return sum(v for (a, _), v in cc.items() if a == net)


def balance(cc: dict[tuple[str, str], float], pairs: list[tuple[str, str]], least_fF: float = 0.01) -> list[str]:
    mirror = {}
    for a, b in pairs:
        mirror[a], mirror[b] = b, a
    lines = []
    for a, b in pairs:
        ta, tb = total(cc, a), total(cc, b)
        if ta == 0 or tb == 0:
            raise SitlatchError(f"pair {a}:{b}: {a if ta == 0 else b} has no capacitance in the netlist")
        lines.append(f"{a}:{b}  total {ta:.3f} fF : {tb:.3f} fF  ({(tb - ta) / ta * 100:+.2f}%)")
        others = sorted({x for (n, x) in cc if n in (a, b)})
        diffs = []
        for x in others:
            if x in (a, b):
                continue
            va, vb = cc.get((a, x), 0.0), cc.get((b, mirror.get(x, x)), 0.0)
            if abs(va - vb) >= least_fF:
                diffs.append((abs(va - vb), f"    {a}-{x} {va:.3f} fF : {b}-{mirror.get(x, x)} {vb:.3f} fF"))
        lines += [text for _, text in sorted(diffs, key=lambda d: -d[0])]
    return lines


def main(argv: list[str] | None = None) -> int:
    args = sys.argv[1:] if argv is None else argv
    if len(args) < 2 or any(arg.count(":") != 1 for arg in args[1:]):
        print("usage: python -m sitlatch.netcap NETLIST A:B [A:B ...]", file=sys.stderr)
        return 2
    try:
        cc = read(Path(args[0]))
        for line in balance(cc, [tuple(arg.lower().split(":")) for arg in args[1:]]):
            print(line)
    except SitlatchError as exc:
        print(f"netcap: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
