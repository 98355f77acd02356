"""`sitlatch energy BLOCK`: the energy bench's figure by device of the design.

The rows and the clock pin's term must add up to the bench's energy_fJ of the same run within 1 %.
"""

from __future__ import annotations

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sitlatch import SitlatchError, conditions, design, ngspice
from sitlatch.topologies.candidates import Corner, corner

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "energy"
SUPPLY = "vdd"
TOLERANCE = 0.01
WIRING = "wiring to vdd"
CLOCK = "clock pin (e_clk_fJ)"
METER = "energy_meter"
DECK_NAME = "energy"

_NODES = {"c": 2, "r": 2, "l": 2, "d": 2, "m": 4}
_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
_PARAM = re.compile(r"([A-Za-z_]\w*)\s*=\s*('[^']*'|\"[^\"]*\"|\{[^}]*\}|\S+)")
_WINDOW = re.compile(r"^\.meas\w*\s+tran\s+q_vdd\s+integ\s+i\(\s*vdd\s*\)\s+from=(\S+)\s+to=(\S+)", re.I | re.M)
_PROBE = re.compile(r"\b([iv])\(\s*([^)\s]+)\s*\)", re.I)


@dataclass(frozen=True)
class Element:
    name: str
    nodes: tuple[str, ...]
    model: str | None
    rest: str  # the line after the nodes, as written

    @property
    def kind(self) -> str:
        return self.name[0].lower()


@dataclass(frozen=True)
class Metering:
    """A netlist with its vdd terminals metered, and the row of each meter."""

    text: str
    meters: dict[str, str]  # source name -> row
    quiet: tuple[str, ...]  # devices of the design with no terminal on vdd
    unmatched: tuple[str, ...]  # instances that match no device of the design
    kit_rc: tuple[str, ...]  # kit resistor and capacitor instances


@dataclass(frozen=True)
class Prepared:
    deck: str
    metering: Metering
    netlist: Path
    corner: Corner
    vcm: float
    instance: str  # the block's instance in the bench
    start_s: float
    stop_s: float
    decisions: int


@dataclass(frozen=True)
class Breakdown:
    rows: tuple[tuple[str, float], ...]  # fJ a comparison, largest first
    total_fJ: float
    energy_fJ: float


@dataclass(frozen=True)
class Measured:
    breakdown: Breakdown
    e_vdd_fJ: float
    workdir: Path
    raw: ngspice.Named[np.ndarray]


def net_of(node: str) -> str:
    return node.split("__", 1)[0].lower()


def number(text: str) -> float | None:
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not m:
        return None
    return float(m[1]) * _SCALE.get(m[2] or "", 1.0)


def logical_lines(text: str) -> list[str]:
    lines: list[str] = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] = f"{lines[-1]} {line[1:].strip()}"
        else:
            lines.append(line.rstrip())
    return lines


def parse_element(line: str) -> Element | None:
    """An element line of a subcircuit, or None for a node count this reader does not know."""
    words = line.split()
    kind = words[0][0].lower()
    if kind == "x":
        count = next((i for i, w in enumerate(words) if "=" in w), len(words)) - 2
        model = words[count + 1] if count >= 1 else None
    elif kind in _NODES:
        count = _NODES[kind]
        model = words[count + 1] if kind == "m" and len(words) > count + 1 else None
    else:
        return None
    if count < 1 or len(words) < count + 1:
        return None
    m = re.match(r"\s*\S+" + r"\s+\S+" * count, line)
    return Element(words[0], tuple(words[1:count + 1]), model, line[m.end():] if m else "")


def params(rest: str) -> dict[str, str]:
    return {k.lower(): v for k, v in _PARAM.findall(rest)}


def device_key(model: str, l_um: float, gate: str, drain: str, source: str) -> tuple[str, float, str, frozenset[str]]:
    return (model.lower(), round(l_um, 4), gate.lower(), frozenset((drain.lower(), source.lower())))


def match(element: Element, keys: dict[tuple[str, float, str, frozenset[str]], str]) -> str | None:
    if element.kind not in ("x", "m") or len(element.nodes) != 4 or element.model is None:
        return None
    length = number(params(element.rest).get("l", ""))
    if length is None:
        return None
    d, g, s, _ = (net_of(n) for n in element.nodes)
    return keys.get(device_key(element.model, length, g, d, s))


def meter(text: str, source: Path, block: design.Design) -> Metering:
    """Put a 0 V source in series with every terminal on the vdd net of the block's subcircuit."""
    keys: dict[tuple[str, float, str, frozenset[str]], str] = {}
    for dev in block.devices:
        key = device_key(dev.model, dev.l, dev.g, dev.d, dev.s)
        if key in keys:
            raise SitlatchError(f"{block.path}: devices {keys[key]} and {dev.name} share model, L, gate and "
                                "drain/source nets, so an extracted instance cannot be told apart")
        keys[key] = dev.name

    lines = logical_lines(text)
    head = next((i for i, ln in enumerate(lines)
                 if re.match(rf"\s*\.subckt\s+{re.escape(block.name)}\s", ln + " ", re.I)), None)
    if head is None:
        raise SitlatchError(f"{source}: no .subckt {block.name}")
    end = next((i for i in range(head + 1, len(lines)) if re.match(r"\s*\.ends\b", lines[i], re.I)), None)
    if end is None:
        raise SitlatchError(f"{source}: .subckt {block.name} has no .ends")
    ports = [p.lower() for p in lines[head].split()[2:] if "=" not in p]
    if SUPPLY not in ports:
        raise SitlatchError(f"{source}: .subckt {block.name} has no port {SUPPLY}")

    elements = []
    for i in range(head + 1, end):
        line = lines[i]
        if not line.strip() or line.lstrip()[0] in "*$;.":
            continue
        element = parse_element(line)
        if element is None:
            if any(net_of(w) == SUPPLY for w in line.split()[1:]):
                raise SitlatchError(f"{source}: {line.split()[0]} is on {SUPPLY} and is no element this "
                                    "command can meter")
            continue
        elements.append((i, element))
    taken = {name.lower() for _, part in elements for name in (part.name, *part.nodes)}

    meters: dict[str, str] = {}
    found: set[str] = set()
    unmatched: list[str] = []
    kit_rc: list[str] = []
    on_supply: set[str] = set()
    out = list(lines)
    for i, element in elements:
        if element.model and re.search(r"__(res|cap)_", element.model, re.I):
            kit_rc.append(element.name)
        name = match(element, keys)
        if name is not None:
            found.add(name)
        elif element.kind in ("x", "m"):
            unmatched.append(element.name)
        taps = [k for k, n in enumerate(element.nodes) if net_of(n) == SUPPLY]
        # resistors between pieces of vdd are the net itself, not a load on it
        if not taps or (element.kind == "r" and len(taps) == len(element.nodes)):
            continue
        row = name if name is not None else WIRING if element.kind == "c" else element.name
        if name is not None:
            on_supply.add(name)
        nodes = list(element.nodes)
        sources = []
        for k in taps:
            node = f"{METER}{len(meters) + 1}"
            if node in taken or f"v{node}" in taken:
                raise SitlatchError(f"{source}: the name {node} is taken; the meters cannot be placed")
            sources.append(f"V{node} {element.nodes[k]} {node} 0")
            meters[f"v{node}"] = row
            nodes[k] = node
        out[i] = "\n".join([*sources, f"{element.name} {' '.join(nodes)}{element.rest}"])

    missing = [dev.name for dev in block.devices if dev.name not in found]
    if missing:
        what = "; ".join(f"{dev.name} ({dev.model}, L {dev.l:g}, gate {dev.g}, drain/source {dev.d}/{dev.s})"
                         for dev in block.devices if dev.name in missing)
        raise SitlatchError(f"{source}: no instance of {what}")
    quiet = tuple(dev.name for dev in block.devices if dev.name not in on_supply)
    return Metering("\n".join(out) + "\n", meters, quiet, tuple(unmatched), tuple(kit_rc))


def bench_body(bench: Path, block: str, corner: Corner, vcm: float) -> tuple[list[str], str, float, float]:
    """The bench deck without its title, its own copy of the block and .end; the block's instance and
    the energy window in seconds."""
    try:
        lines = logical_lines(bench.read_text())
    except OSError as exc:
        raise SitlatchError(f"{bench}: energy bench unreadable ({exc})") from None
    body: list[str] = []
    inside = False
    set_param = False
    instance = None
    for line in lines[1:]:
        word = line.split()[0].lower() if line.strip() else ""
        if word == ".subckt":
            inside = True
        elif word == ".ends":
            inside = False
        elif inside or word == ".end":
            continue
        elif word == ".param" and re.search(r"\bvcm\s*=", line, re.I):
            line = re.sub(r"\bvdd\s*=\s*\S+", f"vdd={corner.vdd:g}", line, flags=re.I)
            line = re.sub(r"\bvcm\s*=\s*\S+", f"vcm={vcm:g}", line, flags=re.I)
            set_param = True
            body.append(line)
        else:
            if word.startswith("x") and line.split()[-1].lower() == block.lower():
                instance = line.split()[0].lower()
            body.append(line)
    if not set_param:
        raise SitlatchError(f"{bench}: no .param line setting vcm")
    if instance is None:
        raise SitlatchError(f"{bench}: no instance of {block}")
    window = _WINDOW.search("\n".join(body))
    if window is None:
        raise SitlatchError(f"{bench}: no '.meas tran q_vdd integ i(Vdd) from= to=' line")
    start, stop = number(window[1]), number(window[2])
    if start is None or stop is None or not start < stop:
        raise SitlatchError(f"{bench}: the q_vdd window {window[1]} to {window[2]} is not a time span")
    return body, instance, start, stop


def prepare(netlist: Path, corner: Corner, vcm: float, block: design.Design, bench: Path) -> Prepared:
    """The energy bench deck around a metered copy of the netlist."""
    if not math.isfinite(vcm) or not 0 < vcm < corner.vdd:
        raise SitlatchError(f"vcm {vcm:g} V: not inside the supply (0 to {corner.vdd:g} V)")
    try:
        text = netlist.read_text()
    except OSError as exc:
        raise SitlatchError(f"{netlist}: netlist unreadable ({exc})") from None
    metering = meter(text, netlist, block)
    if corner.res and metering.kit_rc:
        raise SitlatchError(f"{netlist}: kit resistors or capacitors ({', '.join(metering.kit_rc[:5])}) take the "
                            f"corner's res {corner.res} and cap {corner.cap}, which the kit's .lib sections do not carry")
    body, instance, start, stop = bench_body(bench, block.name, corner, vcm)

    probes = {f"{k.lower()}({n.lower()})" for ln in body if ln.lower().startswith(".meas") for k, n in _PROBE.findall(ln)}
    probes |= {f"v({p})" for p in ("clk", "outp", "outn")}
    probes |= {f"i(v.{instance}.{name})" for name in metering.meters}
    title = f"* {block.name} energy by device: {netlist}, {corner.name}, vcm {vcm:g} V"
    deck = "\n".join([title, ngspice.header(corner.process, corner.temp).rstrip(), *body,
                      metering.text.rstrip(), ".save " + " ".join(sorted(probes)), ".end"]) + "\n"
    decisions = conditions.load(block.name).energy.decisions
    return Prepared(deck, metering, netlist, corner, vcm, instance, start, stop, decisions)


def charge(time: np.ndarray, current: np.ndarray, start: float, stop: float) -> float:
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.concatenate(([np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]))
    return float(np.sum((i[1:] + i[:-1]) * np.diff(t)) / 2)


def breakdown(rows: dict[str, float], e_clk_fJ: float, energy_fJ: float, tolerance: float = TOLERANCE) -> Breakdown:
    """The rows with the clock pin's term, largest first; fails when they miss the bench's figure."""
    every = {**rows, CLOCK: e_clk_fJ}
    ordered = tuple(sorted(every.items(), key=lambda kv: (-kv[1], kv[0])))
    total = sum(every.values())
    if not math.isfinite(total) or not math.isfinite(energy_fJ):
        raise SitlatchError(f"rows {total} fJ, bench {energy_fJ} fJ: not finite")
    if abs(total - energy_fJ) > tolerance * abs(energy_fJ):
        raise SitlatchError(f"the rows add up to {total:.2f} fJ, the bench's energy_fJ is {energy_fJ:.2f} fJ: "
                            f"{abs(total - energy_fJ) / abs(energy_fJ) * 100:.2f} % apart, more than "
                            f"{tolerance * 100:g} %")
    return Breakdown(ordered, total, energy_fJ)


def collect(prepared: Prepared, workdir: Path, name: str = DECK_NAME) -> Measured:
    """Rows from the raw file's meter currents, the bench's figures from the log."""
    log_path = workdir / f"{name}.log"
    try:
        log = log_path.read_text(errors="replace")
    except OSError:
        raise SitlatchError(f"{log_path}: log missing") from None
    ngspice.check_log(workdir / f"{name}.sp", log)
    values, unparsed = ngspice.parse_values(log)
    measures = ngspice.measures(log_path, values, unparsed)
    q_vdd, e_vdd, e_clk, energy = (measures[k] for k in ("q_vdd", "e_vdd_fJ", "e_clk_fJ", "energy_fJ"))
    vdd = prepared.corner.vdd
    n = prepared.decisions
    if not math.isclose(-q_vdd * vdd / n * 1e15, e_vdd, rel_tol=1e-4):
        raise SitlatchError(f"{log_path}: e_vdd_fJ {e_vdd:g} is not -q_vdd*vdd/{n}; the bench counts other decisions")

    raw = ngspice.read_raw(workdir / f"{name}.raw")
    time = raw["time"]
    rows: dict[str, float] = {}
    for source, row in prepared.metering.meters.items():
        q = charge(time, raw[f"i(v.{prepared.instance}.{source})"], prepared.start_s, prepared.stop_s)
        rows[row] = rows.get(row, 0.0) + q * vdd / n * 1e15
    return Measured(breakdown(rows, e_clk, energy), e_vdd, workdir, raw)


def simulate(prepared: Prepared, workdir: Path, name: str = DECK_NAME) -> Measured:
    result = ngspice.run(prepared.deck, workdir, name)
    return collect(prepared, result.workdir, name)


def label(netlist: Path) -> str:
    path = netlist.resolve()
    if path == (ROOT / "build" / "dtdc" / "dtdc.spice").resolve():
        return "schematic"
    for folder, tag in (("extracted", "extracted"), ("signoff", "signoff")):
        if (ROOT / "build" / folder).resolve() in path.parents:
            return tag
    return re.sub(r"\W+", "_", str(path.with_suffix("")).strip("/"))


def report(prepared: Prepared, measured: Measured) -> str:
    chosen = prepared.corner
    where = f"{chosen.process}, {chosen.temp:g} C, {chosen.vdd:g} V"
    if chosen.res:
        where += f", res {chosen.res}, cap {chosen.cap}"
    result = measured.breakdown
    lines = [f"{prepared.netlist} at {chosen.name} ({where}), vcm {prepared.vcm:g} V, "
             f"run {measured.workdir / (DECK_NAME + '.sp')}", "",
             "| Row | Energy (fJ) | Share |", "|---|---:|---:|"]
    # round before printing, so a row of a few aJ below zero reads 0.0 and not -0.0
    for row, fj in result.rows:
        lines.append(f"| {row} | {round(fj, 1) + 0.0:.1f} | {round(fj / result.energy_fJ * 100, 1) + 0.0:.1f} % |")
    lines += [f"| total of the rows | {result.total_fJ:.1f} | |",
              f"| energy_fJ of the bench | {result.energy_fJ:.1f} | |", ""]

    metering = prepared.metering
    if metering.quiet:
        lines.append(f"No terminal on {SUPPLY}: {', '.join(metering.quiet)}.")
    if metering.unmatched:
        drawing = sorted({row for row in metering.meters.values() if row in metering.unmatched})
        lines.append(f"Instances that match no device: {', '.join(metering.unmatched)}"
                     + (f" (rows of their own: {', '.join(drawing)})." if drawing else f" (none on {SUPPLY})."))
    if chosen.res:
        lines.append("The corner's res and cap act on kit resistors and capacitors only, and the netlist has none.")
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="sitlatch energy", description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("block")
    parser.add_argument("--netlist", type=Path, help="the block's netlist (default build/BLOCK/BLOCK.spice)")
    parser.add_argument("--corner", default="tt", help="a corner of the specification (default tt)")
    parser.add_argument("--vcm", type=float, help="input common mode, V (default: the block's conditions table)")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    try:
        if args.block != "dtdc":
            raise SitlatchError(f"block '{args.block}': unknown (blocks: dtdc)")
        block = design.load(ROOT / "designs" / args.block / "design.toml")
        vcm = conditions.for_run(args.block).vcm if args.vcm is None else args.vcm
        netlist = args.netlist if args.netlist is not None else ROOT / "build" / args.block / f"{args.block}.spice"
        bench = ROOT / "build" / args.block / "benches" / "energy.spice"
        chosen = corner(args.corner)
        prepared = prepare(netlist, chosen, vcm, block, bench)
        workdir = WORK / f"{label(netlist)}_{chosen.name}_vcm_{vcm:g}"
        measured = simulate(prepared, workdir)
    except SitlatchError as exc:
        print(f"sitlatch energy: {exc}", file=sys.stderr)
        return 1
    print(report(prepared, measured))
    return 0


if __name__ == "__main__":
    sys.exit(main())
