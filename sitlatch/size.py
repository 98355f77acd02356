from __future__ import annotations

import argparse
import concurrent.futures
import dataclasses
import datetime
import math
import os
import subprocess
import sys
import tempfile
import time
import tomllib
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy.optimize import differential_evolution, minimize

from sitlatch import SitlatchError, gmid, kit, pelgrom, topologies
from sitlatch.design import Design, Device, load
from sitlatch.topologies import Topology
from sitlatch.topologies.dtdc import TOPOLOGY

ROOT = Path(__file__).resolve().parent.parent
SEED = 2026
MARGIN = 0.20
FINGER_MAX_UM = 2.0
L_STEP_UM = 0.05
NETS = TOPOLOGY.nets


def limits_path(topology: Topology) -> Path:
    return ROOT / "signoff" / f"{topology.name}.limits.toml"


def design_path(topology: Topology) -> Path:
    return ROOT / "designs" / topology.name / "design.toml"


def snap_size(flavour: str, w: float, l: float, split: bool = False) -> tuple[float, float, int]:
    """(W, L, nf) on the kit grid: fingers of at most FINGER_MAX_UM, each at least the flavour's least
    width and a multiple of 0.01 um (a split device: an even count, or one finger at least twice the
    least width); L to L_STEP_UM, at least the flavour's least."""
    fl = kit.flavour(flavour)
    nf = max(1, math.ceil(w / FINGER_MAX_UM - 1e-9))
    if split and nf > 1 and nf % 2:
        nf += 1
    least = 2 * fl.min_w if split and nf == 1 else fl.min_w
    finger = max(least, round(w / nf / 0.01) * 0.01)
    l_snapped = max(fl.min_l, round(l / L_STEP_UM) * L_STEP_UM)
    return round(finger * nf, 4), round(l_snapped, 4), nf


def design_from(x: np.ndarray | list[float], overrides: dict | None = None, path: Path | None = None,
                topology: Topology = TOPOLOGY) -> Design:
    """The design of a point of the search (values in the order of the topology's variables), snapped;
    overrides applied last."""
    if len(x) != len(topology.variables):
        raise SitlatchError(f"{topology.name}: {len(x)} values for {len(topology.variables)} sizing variables")
    sizes: dict[str, dict[str, float]] = {n: {"w": w, "l": l} for n, (w, l) in topology.fixed.items()}
    for v, value in zip(topology.variables, x):
        for dev in v.devices:
            sizes.setdefault(dev, {"l": topology.lengths.get(dev, 0.5)})[v.field] = float(value)
    devices = []
    for part in topology.devices:
        size = dict(sizes[part.name])
        if overrides and part.name in overrides:
            size.update({k: float(v) for k, v in overrides[part.name].items() if k in ("w", "l")})
        w, l, nf = snap_size(part.flavour, size["w"], size["l"], split=part.name in topology.split)
        b = "vdd" if kit.flavour(part.flavour).is_p else "vss"
        devices.append(Device(part.name, part.flavour, part.d, part.g, part.s, b, w, l, nf, part.role))
    return Design(topology.name, topology.ports, tuple(devices), f"sitlatch size {topology.name}",
                  path or design_path(topology), topology)


class Corner(NamedTuple):
    name: str
    process: str
    temp: float
    vdd: float


@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    max: float
    vcms: tuple[float, ...]
    typical_only: bool = False
    margin: bool = True


def read_spec(path: Path | None = None, topology: Topology = TOPOLOGY) -> tuple[list[Corner], dict[str, Row]]:
    """Corners and the rows the equations predict, from the locked limits file, with the area row and
    the topology's own constraints."""
    path = path or limits_path(topology)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SitlatchError(f"{path}: limits file missing") from None
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise SitlatchError(f"{path}: not a readable limits file ({exc})") from None
    try:
        corners = [Corner(c["name"], c["process"], _figure(c["temp"]), _figure(c["vdd"])) for c in data["corner"]]
        specs = {s["name"]: s for s in data["spec"]}
    except KeyError as exc:
        raise SitlatchError(f"{path}: missing {exc} in [[corner]] or [[spec]]") from None
    except (TypeError, ValueError) as exc:
        raise SitlatchError(f"{path}: [[corner]] or [[spec]] garbled ({exc})") from None
    for corner in corners:
        if corner.process not in gmid.PROCESSES or corner.temp not in gmid.TEMPS:
            raise SitlatchError(f"{path}: corner {corner.process} {corner.temp:g} C has no gm/ID table")

    figures = _equations(topology).figures
    wanted = {f.kind: f.row for f in figures if f.limit is None} | {"area": "area"}
    rows: dict[str, Row] = {}
    for kind, name in wanted.items():
        if name not in specs:
            raise SitlatchError(f"{path}: no row '{name}'")
        s = specs[name]
        if "max" not in s:
            raise SitlatchError(f"{path}: row '{name}' has no max")
        try:
            vcm = s.get("at", {}).get("vcm", [0.9])
            vcms = tuple(_figure(v) for v in (vcm if isinstance(vcm, list) else [vcm]))
            rows[kind] = Row(name, _figure(s["max"]), vcms, typical_only="samples" in s, margin=kind != "area")
        except (AttributeError, TypeError, ValueError) as exc:
            raise SitlatchError(f"{path}: row '{name}' garbled ({exc})") from None
    for f in figures:
        if f.limit is not None:
            rows[f.kind] = Row(f.row, f.limit, f.vcms, margin=False)
    return corners, rows


def _figure(value: object) -> float:
    """A number of the limits file: a finite int or float, never a bool or text."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{value!r} is not a finite number")
    return float(value)


def _equations(topology: Topology) -> topologies.Equations:
    if topology.equations is None:
        raise SitlatchError(f"topology {topology.name}: no equations to size it by")
    return topology.equations


_TABLES: dict = {}
_FITS: dict | None = None


def _fits() -> dict:
    global _FITS
    if _FITS is None:
        _FITS = {fl: pelgrom.load(pelgrom.fit_path(fl), expect=pelgrom.header(fl)) for fl in pelgrom.FLAVOURS}
    return _FITS


def mismatch(flavour: str, w: float, l: float) -> tuple[float, float]:
    f = _fits()
    return (pelgrom.sigma_vt_pair_mV(f, flavour, w, l) * 1e-3, pelgrom.sigma_beta_pair_pct(f, flavour, w, l) * 1e-2)


def read_wiring(path: Path, topology: Topology = TOPOLOGY) -> dict[str, float]:
    """Capacitance per net (F) of the last layout's wiring: a wiring table of sitlatch.netcap (.csv), the
    wiring budget of a compact layout (sitlatch.wiring) or an extracted netlist's parasitic capacitors."""
    from sitlatch import netcap

    if path.suffix.lower() == ".csv":
        from sitlatch import wiring as budget

        first = path.read_bytes().split(b"\n", 1)[0].decode("utf-8", "replace") if path.is_file() else ""
        table = budget.read_budget(path) if first.startswith(budget.BUDGET_MARK) else netcap.read_table(path)
        strangers = sorted(set(table) - set(topology.nets))
        if strangers:
            raise SitlatchError(f"{path}: {', '.join(strangers)} not a net of the {topology.name} "
                                f"(nets: {', '.join(topology.nets)})")
        return {n: c * 1e-15 for n, c in sorted(table.items())}

    if not path.is_file():
        raise SitlatchError(f"{path}: no extracted netlist")
    wiring = netcap.wiring_fF(netcap.read(path))
    if not wiring:
        raise SitlatchError(f"{path}: no parasitic capacitor found")
    return {n: c * 1e-15 for n, c in wiring.items()}


def predict(design: Design, corners: list[Corner], rows: dict[str, Row], with_area: bool = True,
            wiring: dict[str, float] | None = None, topology: Topology = TOPOLOGY) -> dict[str, tuple[float, str]]:
    """Each predicted row's worst figure and where: {kind: (value, 'corner, vcm')}."""
    equations = _equations(topology)
    worst: dict[str, tuple[float, str]] = {}

    def keep(kind: str, value: float, where: str) -> None:
        if kind not in worst or value > worst[kind][0]:
            worst[kind] = (value, where)

    vcms = sorted({v for r in rows.values() for v in r.vcms})
    for corner in corners:
        for vcm in vcms:
            condition = equations.condition(corner.process, corner.temp, vdd=corner.vdd, vcm=vcm,
                                            wiring=dict(wiring or {}))
            devices = equations.devices(design, condition, _TABLES)
            where = f"{corner.name}, vcm {vcm:g}"
            for figure in equations.figures:
                row = rows.get(figure.kind)
                if row is None or vcm not in row.vcms or (row.typical_only and corner.process != "tt"):
                    continue
                keep(figure.kind, figure.value(devices, mismatch), where)
    if with_area:
        worst["area"] = (drawn_area_um2(design), "drawn layout")
    return worst


def drawn_area_um2(design: Design) -> float:
    from sitlatch.layout import blocks

    with tempfile.TemporaryDirectory() as tmp:
        return blocks.area_um2(design, Path(tmp))


def gate_area_um2(design: Design) -> float:
    return sum(d.w * d.l for d in design.devices)


@dataclasses.dataclass
class Problem:
    corners: list[Corner]
    rows: dict[str, Row]
    margin: float
    open_rows: tuple[str, ...]
    overrides: dict
    wiring: dict[str, float] = dataclasses.field(default_factory=dict)  # F a net
    topology: Topology = TOPOLOGY

    def limit(self, kind: str) -> float:
        row = self.rows[kind]
        return row.max * (1 - (self.margin if row.margin else 0.0))

    def misses(self, figs: dict[str, tuple[float, str]]) -> dict[str, float]:
        """Rows over their limit less the margin (relative excess), open rows left out."""
        out = {}
        for kind, (value, _) in figs.items():
            if self.rows[kind].name in self.open_rows:
                continue
            excess = value / self.limit(kind) - 1
            if excess > 0:
                out[kind] = excess
        return out

    def cost(self, x: np.ndarray) -> float:
        try:
            design = design_from(x, self.overrides, topology=self.topology)
            figs = predict(design, self.corners, self.rows, wiring=self.wiring, topology=self.topology)
        except SitlatchError:
            return 1e9  # a point the tables or the layout cannot serve
        miss = self.misses(figs)
        # with rows left open the objective is the sum of their figures over their limits, so that an open
        # delay is driven down with the energy
        objective = _equations(self.topology).objective
        opened = [k for k, r in self.rows.items() if r.name in self.open_rows and k in figs]
        base = (sum(figs[k][0] / self.limit(k) for k in opened) if opened
                else figs[objective][0] / self.limit(objective))
        base = 100 * base + 1e-3 * gate_area_um2(design)
        return base + (1e6 * (1 + sum(miss.values())) if miss else 0.0)


_PROBLEM: Problem | None = None


def _init(problem: Problem) -> None:
    global _PROBLEM
    _PROBLEM = problem


def _cost(x: np.ndarray) -> float:
    assert _PROBLEM is not None
    return _PROBLEM.cost(np.asarray(x))


def search(problem: Problem, maxiter: int, popsize: int, polish_evals: int, workers: int) -> np.ndarray:
    """A fixed-seed global search, then a local polish from its best point. The global search defers its
    updates, so the result does not depend on the worker count."""
    bounds = [(v.lo, v.hi) for v in problem.topology.variables]
    if workers > 1:
        with concurrent.futures.ProcessPoolExecutor(workers, initializer=_init, initargs=(problem,)) as pool:
            res = differential_evolution(_cost, bounds, seed=SEED, maxiter=maxiter, popsize=popsize, polish=False,
                                         updating="deferred", workers=pool.map, tol=0, atol=0)
    else:
        _init(problem)
        res = differential_evolution(_cost, bounds, seed=SEED, maxiter=maxiter, popsize=popsize, polish=False,
                                     updating="deferred", tol=0, atol=0)
    _init(problem)
    best = np.clip(res.x, [b[0] for b in bounds], [b[1] for b in bounds])
    if polish_evals > 0:
        loc = minimize(lambda x: _cost(np.clip(x, [b[0] for b in bounds], [b[1] for b in bounds])), best,
                       method="Nelder-Mead", options={"maxfev": polish_evals, "xatol": 0.01, "fatol": 0.1})
        cand = np.clip(loc.x, [b[0] for b in bounds], [b[1] for b in bounds])
        if _cost(cand) <= _cost(best):
            best = cand
    return best


def read_overrides(path: Path, topology: Topology = TOPOLOGY) -> dict:
    """The [override] table of an existing design.toml: {device: {w, l, reason}}; every entry needs a reason."""
    if not path.is_file():
        return {}
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise SitlatchError(f"{path}: not a readable design file ({exc})") from None
    over = data.get("override", {})
    for dev, entry in over.items():
        if dev not in topology.names:
            raise SitlatchError(f"{path}: [override] names {dev}, which the topology has not")
        if not isinstance(entry, dict) or not str(entry.get("reason", "")).strip():
            raise SitlatchError(f"{path}: [override.{dev}] has no reason")
        if not set(entry) - {"reason"} <= {"w", "l"} or not set(entry) - {"reason"}:
            raise SitlatchError(f"{path}: [override.{dev}] may set w and l only")
    return over


def _commit() -> str:
    try:
        head = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain"], capture_output=True, text=True,
                               check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + (" with uncommitted work" if dirty else "")


def toml_text(design: Design, figs: dict[str, tuple[float, str]], problem: Problem, open_reasons: dict[str, str],
              run: str) -> str:
    topology = problem.topology
    fits = _fits()
    lines = [
        f"# Design point of the {topology.title}.",
        f"# GENERATED by `sitlatch size {topology.name}` (sitlatch/size.py); do not edit: a size override goes in",
        "# [override] below, with a reason, and the sizer keeps it. Widths are TOTAL widths in um (each",
        "# finger is w/nf wide), lengths in um.",
        f"# Run: {run}",
        "",
        "[block]",
        f'name = "{topology.name}"',
        "ports = [" + ", ".join(f'"{p}"' for p in topology.ports) + "]",
        f'origin = "{topology.origin}"',
        "",
        "[sizing]",
        f"margin = {problem.margin:g}",
        f"seed = {SEED}",
        f'tables = "{gmid.TABLES.relative_to(ROOT)}, kit {kit.kit_version()}, grid W {list(gmid.GRID.w)} L {list(gmid.GRID.l)} '
        f'VDS {list(gmid.GRID.vds)} VSB {list(gmid.GRID.vsb)} VGS step {gmid.GRID.vgs_step:g}"',
        "pelgrom = \"" + "; ".join(
            f"{fl} A_VT {f.vt.a:.3f} mV*um pair, seeds {', '.join(str(d['seed']) for d in f.made.get('decks', []))}"
            for fl, f in fits.items()) + "\"",
        "open = [" + ", ".join(f'"{r}"' for r in problem.open_rows) + "]",
        "wiring_fF = {" + ", ".join(f'{n} = {c * 1e15:.2f}' for n, c in problem.wiring.items()
                                  if n.isidentifier()) + "}",
    ]
    for row, reason in open_reasons.items():
        lines.append(f'open_reason.{row} = "{reason}"')
    seen = "with the wiring per net given by --wiring" if problem.wiring else "schematic, no wiring"
    lines += ["", f"# predicted worst figure of each row (the equations, {seen}) and where"]
    lines.append("[predicted]")
    for kind, (value, where) in figs.items():
        row = problem.rows[kind]
        lines.append(f'{row.name} = {{ value = {value:.4g}, limit = {row.max:g}, at = "{where}" }}')
    over = problem.overrides
    if over:
        lines += ["", "[override]"]
        for dev, entry in over.items():
            items = ", ".join(f"{k} = {v:g}" if k != "reason" else f'reason = "{v}"' for k, v in entry.items())
            lines.append(f"{dev} = {{ {items} }}")
    for d in design.devices:
        lines += ["", "[[device]]", f'name = "{d.name}"', f'role = "{d.role}"', f'flavour = "{d.flavour}"',
                  f'd = "{d.d}"', f'g = "{d.g}"', f's = "{d.s}"', f'b = "{d.b}"', f"w = {d.w:g}", f"l = {d.l:g}",
                  f"nf = {d.nf}"]
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None, topology: Topology | None = None) -> int:
    catalogue = topologies.blocks() if topology is None else {topology.name: topology}
    parser = argparse.ArgumentParser(prog="sitlatch size", description="size a block from its specification")
    parser.add_argument("block", choices=sorted(catalogue))
    parser.add_argument("--limits", type=Path, default=None, help="the specification (default: the locked limits)")
    parser.add_argument("--out", type=Path, default=None, help="the design file (default: the block's design.toml)")
    parser.add_argument("--margin", type=float, default=MARGIN)
    parser.add_argument("--open", action="append", default=[], metavar="ROW=REASON",
                        help="write the best design with ROW unmet, for REASON (the row stays pending)")
    parser.add_argument("--wiring", type=Path, default=None,
                        help="a wiring table of sitlatch.netcap (.csv) or an extracted netlist, whose wiring "
                             "capacitance per net the equations add")
    parser.add_argument("--maxiter", type=int, default=6)
    parser.add_argument("--popsize", type=int, default=5)
    parser.add_argument("--polish", type=int, default=40, help="evaluations of the local polish")
    parser.add_argument("--jobs", type=int, default=min(8, os.cpu_count() or 1))
    args = parser.parse_args(argv)
    topology = catalogue[args.block]
    out = args.out or design_path(topology)
    t0 = time.monotonic()
    try:
        if not 0 <= args.margin < 1:
            raise SitlatchError(f"margin {args.margin}: between 0 and 1")
        corners, rows = read_spec(args.limits, topology)
        names = {r.name for r in rows.values()}
        open_reasons = {}
        for item in args.open:
            row, _, reason = item.partition("=")
            if row not in names or not reason.strip():
                raise SitlatchError(f"--open {item}: ROW=REASON with ROW one of {sorted(names)}")
            open_reasons[row] = reason.strip()
        wiring = read_wiring(args.wiring, topology) if args.wiring else {}
        problem = Problem(corners, rows, args.margin, tuple(open_reasons), read_overrides(out, topology), wiring,
                          topology)
        _fits()
        x = search(problem, args.maxiter, args.popsize, args.polish, args.jobs)
        design = design_from(x, problem.overrides, out, topology)
        figs = predict(design, corners, rows, wiring=wiring, topology=topology)
    except SitlatchError as exc:
        print(f"sitlatch size: {exc}", file=sys.stderr)
        return 1
    print(f"{'row':<16} {'predicted':>10} {'limit':>8} {'less margin':>12}  where")
    for kind, (value, where) in figs.items():
        r = rows[kind]
        print(f"{r.name:<16} {value:>10.4g} {r.max:>8g} {problem.limit(kind):>12.4g}  {where}")
    miss = problem.misses(figs)
    elapsed = time.monotonic() - t0
    if miss:
        binding = ", ".join(f"{rows[k].name} ({figs[k][0]:.4g} against {problem.limit(k):.4g})" for k in miss)
        print(f"sitlatch size: infeasible: binding rows {binding}; nothing written ({elapsed:.0f} s)", file=sys.stderr)
        return 2

    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    run = (f"`sitlatch size {topology.name}` {' '.join(argv or sys.argv[1:])}; {when}; commit {_commit()}; "
           f"{elapsed:.0f} s with {args.jobs} worker(s)")
    check = out.with_suffix(".toml.tmp")
    check.write_text(toml_text(design, figs, problem, open_reasons, run))
    try:
        load(check)
    except SitlatchError as exc:
        check.unlink()
        print(f"sitlatch size: the written design does not load back: {exc}", file=sys.stderr)
        return 1
    os.replace(check, out)
    print(f"wrote {out} ({elapsed:.0f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
