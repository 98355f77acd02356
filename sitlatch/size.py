"""The dtdc sizer (architecture section 5, "Sizer"): `sitlatch size dtdc`.

Topology: the input-stage study's choice (designs/dtdc/README.md, "Input-stage study"), the
double-tail comparator with a complementary input: the first cut's NMOS-input preamp and latch, plus
a PMOS-input preamp (MT1p, M1p/M2p, reset MR1p/MR2p) whose nodes gn, gp gate NMOS helpers MH1/MH2 on
xn, xp.

Variables: W (and L where it matters) of the device groups that set the rows (the two input pairs,
the two tails, the helpers, the latch input pair); the others keep the first cut's sizes, which the
study found adequate. Fingers follow from W (at most 2 um a finger), sizes snapped to the kit grid
(W to 0.01 um a finger, L to 0.05 um).

Constraints: every row of the locked specification (signoff/dtdc.limits.toml) that the equations
predict, with a margin (default 20%, `--margin`) below its limit, at the worst corner and common mode
the tables give: delay, energy, noise, standby current at every corner and the row's common modes;
offset sigma and 3 sigma at the typical corner (where signoff runs the Monte Carlo), 3 sigma taken as
3 x sigma (the equations predict no systematic offset: said, not hidden); area from the drawn layout
itself (sitlatch.layout.blocks), which is drawn, not predicted, so it holds to the limit with no margin.
Not predicted: noise_static_check (a property of the noise bench),
the stretch rows kickback and function_1v2.

Objective: the worst energy, then gate area; with rows left open (`--open`), the sum of the open rows'
figures over their limits less margin.

The sizer's own constraint, from the sized design's first extraction: the reset phase must undo a
decision (`reset` in sitlatch.topologies.dtdc: its charge time at most a third of the half period). A fixed-seed global search (scipy's differential
evolution, deferred updating, so the result does not depend on the worker count) then a local
polish (Nelder-Mead from the best point), both on penalties for rows missed.

An infeasible specification ends with the binding rows and the best figures reached, exit 2, and
writes nothing. `--open ROW` lets the sizer write its best design with ROW left unmet (the row stays
in the objective and in signoff/pending with its figure; its limit is not changed): the written
design.toml names it with the reason given.

`--wiring FILE` adds the wiring capacitance per net of the last layout to the equations' node
capacitances: a first-order view of the layout, since the wiring changes as the sizes do. FILE is a
wiring table written by `python -m sitlatch.netcap --table` (a .csv such as designs/dtdc/wiring.csv,
every net of it one of the design's), the wiring budget of the compact layout (designs/dtdc/
wiring_budget.csv) or an extracted netlist.

Output: designs/dtdc/design.toml (sizes, predicted figures, the margin, the tables and the Pelgrom fit
used), which `make` turns into the xschem views, the netlists and the layout. An override of a size
goes only in design.toml's [override] table, with a reason; the sizer keeps it when it rewrites the file.
"""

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

import numpy as np
from scipy.optimize import differential_evolution, minimize

from sitlatch import SitlatchError, gmid, kit, pelgrom
from sitlatch.design import Design, Device, load
from sitlatch.topologies import dtdc as eq

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "dtdc.limits.toml"
DESIGN = ROOT / "designs" / "dtdc" / "design.toml"
SEED = 2026
MARGIN = 0.20
FINGER_MAX_UM = 2.0
L_STEP_UM = 0.05
PORTS = ("clk", "inp", "inn", "outp", "outn", "vdd", "vss")

# name, flavour, d, g, s, role; bulk on the device's own rail. Sizes (w, l, nf) of the fixed ones.
TOPOLOGY: tuple[tuple[str, str, str, str, str, str], ...] = (
    ("MT1", "nfet_01v8", "tail", "clk", "vss", "NMOS preamp tail, on while clk is high"),
    ("M1", "nfet_01v8_lvt", "xn", "inn", "tail", "NMOS input device of inn; discharges fn through MS1"),
    ("M2", "nfet_01v8_lvt", "xp", "inp", "tail", "NMOS input device of inp; discharges fp through MS2"),
    ("MS1", "nfet_01v8", "fn", "fp", "xn", "switch above M1, opened by fp falling: cuts the path MC1-M1 once fp is low (review R1)"),
    ("MS2", "nfet_01v8", "fp", "fn", "xp", "switch above M2, opened by fn falling: cuts the path MC2-M2 once fn is low (review R1)"),
    ("MP1", "pfet_01v8", "fn", "clk", "vdd", "reset of fn to vdd while clk is low"),
    ("MP2", "pfet_01v8", "fp", "clk", "vdd", "reset of fp to vdd while clk is low"),
    ("MC1", "pfet_01v8", "fn", "fp", "vdd", "control device: pulls fn back to vdd once fp falls"),
    ("MC2", "pfet_01v8", "fp", "fn", "vdd", "control device: pulls fp back to vdd once fn falls"),
    ("MT1p", "pfet_01v8", "tailp", "clkb", "vdd", "PMOS preamp tail, on while clk is high (gate clkb)"),
    ("M1p", "pfet_01v8_lvt", "gn", "inp", "tailp", "PMOS input device of inp; charges gn, the gate of fn's helper"),
    ("M2p", "pfet_01v8_lvt", "gp", "inn", "tailp", "PMOS input device of inn; charges gp, the gate of fp's helper"),
    ("MR1p", "nfet_01v8", "gn", "clkb", "vss", "reset of gn to ground while clk is low"),
    ("MR2p", "nfet_01v8", "gp", "clkb", "vss", "reset of gp to ground while clk is low"),
    ("MH1", "nfet_01v8", "xn", "gn", "vss", "helper: pulls xn (and fn through MS1) down as gn rises"),
    ("MH2", "nfet_01v8", "xp", "gp", "vss", "helper: pulls xp (and fp through MS2) down as gp rises"),
    ("MT2", "pfet_01v8", "ltail", "clkb", "vdd", "latch tail, on while clk is high (gate clkb)"),
    ("MRP1", "pfet_01v8", "outn", "fn", "ltail", "latch input PMOS: lifts outn as fn falls"),
    ("MRP2", "pfet_01v8", "outp", "fp", "ltail", "latch input PMOS: lifts outp as fp falls"),
    ("MLP1", "pfet_01v8", "outn", "outp", "ltail", "latch PMOS of outn"),
    ("MLP2", "pfet_01v8", "outp", "outn", "ltail", "latch PMOS of outp"),
    ("MLN1", "nfet_01v8", "outn", "outp", "vss", "latch NMOS of outn"),
    ("MLN2", "nfet_01v8", "outp", "outn", "vss", "latch NMOS of outp"),
    ("MRN1", "nfet_01v8", "outn", "fn", "vss", "latch reset NMOS: holds outn low while fn is high"),
    ("MRN2", "nfet_01v8", "outp", "fp", "vss", "latch reset NMOS: holds outp low while fp is high"),
    ("MIP", "pfet_01v8", "clkb", "clk", "vdd", "clock inverter PMOS"),
    ("MIN", "nfet_01v8", "clkb", "clk", "vss", "clock inverter NMOS"),
)
NETS = tuple(sorted({n for _, _, d, g, s, _ in TOPOLOGY for n in (d, g, s)} - {"vdd", "vss"}))
FIXED: dict[str, tuple[float, float]] = {  # (w, l) before the variables apply: the first cut's sizes
    "MS1": (4.0, 0.15), "MS2": (4.0, 0.15), "MP1": (1.0, 0.25), "MP2": (1.0, 0.25), "MC1": (1.0, 0.25),
    "MC2": (1.0, 0.25), "MR1p": (0.5, 0.15), "MR2p": (0.5, 0.15), "MT2": (4.0, 0.25), "MLP1": (2.0, 0.25),
    "MLP2": (2.0, 0.25), "MLN1": (1.0, 0.15), "MLN2": (1.0, 0.15), "MRN1": (1.0, 0.15), "MRN2": (1.0, 0.15),
    "MIP": (2.0, 0.25), "MIN": (1.0, 0.15),
}


@dataclasses.dataclass(frozen=True)
class Var:
    name: str
    devices: tuple[str, ...]
    field: str  # "w" or "l"
    lo: float
    hi: float


VARS: tuple[Var, ...] = (
    Var("n_pair_w_um", ("M1", "M2"), "w", 2.0, 24.0),
    Var("n_pair_l_um", ("M1", "M2"), "l", 0.35, 1.0),
    Var("p_pair_w_um", ("M1p", "M2p"), "w", 2.0, 24.0),
    Var("p_pair_l_um", ("M1p", "M2p"), "l", 0.35, 1.0),
    Var("tail_w_um", ("MT1",), "w", 1.0, 8.0),
    Var("tailp_w_um", ("MT1p",), "w", 1.0, 8.0),
    Var("helper_w_um", ("MH1", "MH2"), "w", 0.5, 4.0),
    Var("latch_in_w_um", ("MRP1", "MRP2"), "w", 1.0, 4.0),
    Var("reset_w_um", ("MP1", "MP2"), "w", 1.0, 6.0),
    Var("g_reset_w_um", ("MR1p", "MR2p"), "w", 0.42, 2.0),
)
VAR_L_DEFAULT = {"MT1": 0.15, "MT1p": 0.25, "MH1": 0.15, "MH2": 0.15, "MRP1": 0.25, "MRP2": 0.25, "MP1": 0.25,
                 "MP2": 0.25}
# The sizer's own constraint, no row of the specification: the reset phase must undo a decision (its
# charge time at most a third of the half period, so that the exponential tail settles; designs/dtdc/
# README.md, Results of the sized design, item 2).
RESET_FRACTION = 1 / 3


# Devices the layout splits into two halves across its axis ("X/2" in sitlatch.layout.blocks.ROWS):
# their finger count must be even (or one finger, halved in width).
SPLIT = ("MT1", "MT1p", "MT2", "MIP", "MIN")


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


def design_from(x: np.ndarray | list[float], overrides: dict | None = None, path: Path = DESIGN) -> Design:
    """The design of a point of the search (variables in VARS order), snapped; overrides applied last."""
    sizes: dict[str, dict[str, float]] = {n: {"w": w, "l": l} for n, (w, l) in FIXED.items()}
    for v, value in zip(VARS, x):
        for dev in v.devices:
            sizes.setdefault(dev, {"l": VAR_L_DEFAULT.get(dev, 0.5)})[v.field] = float(value)
    devices = []
    for name, flavour, d, g, s, role in TOPOLOGY:
        size = dict(sizes[name])
        if overrides and name in overrides:
            size.update({k: float(v) for k, v in overrides[name].items() if k in ("w", "l")})
        w, l, nf = snap_size(flavour, size["w"], size["l"], split=name in SPLIT)
        b = "vdd" if kit.flavour(flavour).is_p else "vss"
        devices.append(Device(name, flavour, d, g, s, b, w, l, nf, role))
    return Design("dtdc", PORTS, tuple(devices), "sitlatch size dtdc", path)


# ---------------------------------------------------------------- the specification and the prediction

@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    max: float
    vcms: tuple[float, ...]
    typical_only: bool = False


def read_spec(path: Path = LIMITS) -> tuple[list[tuple[str, str, float]], dict[str, Row]]:
    """Corners (name, process, temp) and the rows the equations predict, from the locked limits file."""
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SitlatchError(f"{path}: limits file missing") from None
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise SitlatchError(f"{path}: not a readable limits file ({exc})") from None
    try:
        corners = [(c["name"], c["process"], _figure(c["temp"])) for c in data["corner"]]
        specs = {s["name"]: s for s in data["spec"]}
    except KeyError as exc:
        raise SitlatchError(f"{path}: missing {exc} in [[corner]] or [[spec]]") from None
    except (TypeError, ValueError) as exc:
        raise SitlatchError(f"{path}: [[corner]] or [[spec]] garbled ({exc})") from None
    for _, process, temp in corners:
        if process not in gmid.PROCESSES or temp not in gmid.TEMPS:
            raise SitlatchError(f"{path}: corner {process} {temp:g} C has no gm/ID table")
    rows: dict[str, Row] = {}
    wanted = {"delay": "delay", "energy": "energy", "noise": "noise", "standby_current": "standby",
              "offset_sigma": "offset", "offset_3sigma": "offset3", "area": "area"}
    for name, kind in wanted.items():
        if name not in specs:
            raise SitlatchError(f"{path}: no row '{name}'")
        s = specs[name]
        if "max" not in s:
            raise SitlatchError(f"{path}: row '{name}' has no max")
        try:
            vcm = s.get("at", {}).get("vcm", [0.9])
            vcms = tuple(_figure(v) for v in (vcm if isinstance(vcm, list) else [vcm]))
            rows[kind] = Row(name, _figure(s["max"]), vcms, typical_only="samples" in s)
        except (AttributeError, TypeError, ValueError) as exc:
            raise SitlatchError(f"{path}: row '{name}' garbled ({exc})") from None
    from sitlatch import xschem

    rows["reset"] = Row("reset (the sizer's own)", xschem.HALF_NS * 1e3 * RESET_FRACTION, (0.6, 1.2))
    return corners, rows


def _figure(value: object) -> float:
    """A number of the limits file: a finite int or float, never a bool or text."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{value!r} is not a finite number")
    return float(value)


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


def read_wiring(path: Path) -> dict[str, float]:
    """Capacitance per net (F) of the last layout's wiring, which the equations then add to each node's
    device capacitance: a wiring table of sitlatch.netcap (.csv), or an extracted netlist's parasitic
    capacitors; or the wiring budget of a compact layout (sitlatch.wiring)."""
    from sitlatch import netcap

    if path.suffix.lower() == ".csv":
        from sitlatch import wiring as budget

        first = path.read_bytes().split(b"\n", 1)[0].decode("utf-8", "replace") if path.is_file() else ""
        table = budget.read_budget(path) if first.startswith(budget.BUDGET_MARK) else netcap.read_table(path)
        strangers = sorted(set(table) - set(NETS))
        if strangers:
            raise SitlatchError(f"{path}: {', '.join(strangers)} not a net of the dtdc (nets: {', '.join(NETS)})")
        return {n: c * 1e-15 for n, c in sorted(table.items())}

    if not path.is_file():
        raise SitlatchError(f"{path}: no extracted netlist")
    wiring = netcap.wiring_fF(netcap.read(path))
    if not wiring:
        raise SitlatchError(f"{path}: no parasitic capacitor found")
    return {n: c * 1e-15 for n, c in wiring.items()}


def predict(design: Design, corners: list[tuple[str, str, float]], rows: dict[str, Row],
            with_area: bool = True, wiring: dict[str, float] | None = None) -> dict[str, tuple[float, str]]:
    """Each predicted row's worst figure and where: {kind: (value, 'corner, vcm')}."""
    worst: dict[str, tuple[float, str]] = {}

    def keep(kind: str, value: float, where: str) -> None:
        if kind not in worst or value > worst[kind][0]:
            worst[kind] = (value, where)

    vcms = sorted({v for r in rows.values() for v in r.vcms})
    for cname, process, temp in corners:
        for vcm in vcms:
            dv = eq.Devices(design, eq.Condition(process, temp, vcm=vcm, wiring=dict(wiring or {})), _TABLES)
            where = f"{cname}, vcm {vcm:g}"
            if vcm in rows["delay"].vcms:
                keep("delay", eq.delay(dv).delay_ps, where)
            if vcm in rows["energy"].vcms:
                keep("energy", eq.energy(dv).energy_fJ, where)
            if vcm in rows["noise"].vcms:
                keep("noise", eq.noise(dv).sigma_uV, where)
            if vcm in rows["standby"].vcms:
                keep("standby", eq.standby(dv).idd_nA, where)
            if "reset" in rows and vcm in rows["reset"].vcms:
                keep("reset", eq.reset(dv).reset_ps, where)
            if process == "tt" and vcm in rows["offset"].vcms:
                s = eq.offset(dv, mismatch).sigma_mV
                keep("offset", s, where)
                keep("offset3", 3 * s, where)
    if with_area:
        worst["area"] = (drawn_area_um2(design), "drawn layout")
    return worst


def drawn_area_um2(design: Design) -> float:
    from sitlatch.layout import blocks  # klayout.db only here

    with tempfile.TemporaryDirectory() as tmp:
        return blocks.area_um2(design, Path(tmp))


def gate_area_um2(design: Design) -> float:
    return sum(d.w * d.l for d in design.devices)


@dataclasses.dataclass
class Problem:
    corners: list[tuple[str, str, float]]
    rows: dict[str, Row]
    margin: float
    open_rows: tuple[str, ...]
    overrides: dict
    wiring: dict[str, float] = dataclasses.field(default_factory=dict)  # F a net, from an extraction

    def limit(self, kind: str) -> float:
        """The limit less the margin; the area is drawn, not predicted, so it holds to the limit itself,
        and the reset constraint carries its own allowance (RESET_FRACTION)."""
        return self.rows[kind].max * (1 - (0.0 if kind in ("area", "reset") else self.margin))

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
            design = design_from(x, self.overrides)
            figs = predict(design, self.corners, self.rows, wiring=self.wiring)
        except SitlatchError:
            return 1e9  # a point the tables or the layout cannot serve
        miss = self.misses(figs)
        # the objective: energy; with rows left open, the sum of the open rows' figures over their
        # limits less margin (energy among them), so that an open delay is driven down with the energy
        opened = [k for k, r in self.rows.items() if r.name in self.open_rows and k in figs]
        base = (sum(figs[k][0] / self.limit(k) for k in opened) if opened else figs["energy"][0] / self.limit("energy"))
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
    bounds = [(v.lo, v.hi) for v in VARS]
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


# ---------------------------------------------------------------- output

def read_overrides(path: Path) -> dict:
    """The [override] table of an existing design.toml: {device: {w, l, reason}}; every entry needs a reason."""
    if not path.is_file():
        return {}
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise SitlatchError(f"{path}: not a readable design file ({exc})") from None
    over = data.get("override", {})
    names = {t[0] for t in TOPOLOGY}
    for dev, entry in over.items():
        if dev not in names:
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


def toml_text(design: Design, x: np.ndarray, figs: dict[str, tuple[float, str]], problem: Problem,
              open_reasons: dict[str, str], run: str) -> str:
    fits = _fits()
    lines = [
        "# Design point of the low-power double-tail dynamic comparator (dtdc), complementary input.",
        "# GENERATED by `sitlatch size dtdc` (sitlatch/size.py); do not edit: a size override goes in",
        "# [override] below, with a reason, and the sizer keeps it. Widths are TOTAL widths in um (each",
        "# finger is w/nf wide), lengths in um.",
        f"# Run: {run}",
        "",
        "[block]",
        'name = "dtdc"',
        "ports = [" + ", ".join(f'"{p}"' for p in PORTS) + "]",
        'origin = "sitlatch size dtdc: the input-stage study\'s complementary input (designs/dtdc/README.md)"',
        "",
        "[sizing]",
        f"margin = {problem.margin:g}",
        f"seed = {SEED}",
        f'tables = "{gmid.TABLES.relative_to(ROOT)}, kit {kit.kit_version()}, grid W {list(gmid.GRID.w)} L {list(gmid.GRID.l)} '
        f'VDS {list(gmid.GRID.vds)} VSB {list(gmid.GRID.vsb)} VGS step {gmid.GRID.vgs_step:g}"',
        "pelgrom = \"" + "; ".join(
            f"{fl} A_VT {f.vt.a:.3f} mV*um pair, seeds {', '.join(str(d['seed']) for d in f.made.get('decks', []))}"
            for fl, f in fits.items()) + "\"",
        "variables = {" + ", ".join(f"{v.name} = {float(val):.3f}" for v, val in zip(VARS, x)) + "}",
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
        key = {"offset3": "offset_3sigma", "reset": "reset_ps"}.get(kind, row.name)
        lines.append(f'{key} = {{ value = {value:.4g}, limit = {row.max:g}, '
                     f'at = "{where}" }}')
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


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="sitlatch size", description="size a block from its specification")
    parser.add_argument("block", choices=["dtdc"])
    parser.add_argument("--limits", type=Path, default=LIMITS, help="the specification (default: the locked limits)")
    parser.add_argument("--out", type=Path, default=DESIGN)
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
    t0 = time.monotonic()
    try:
        if not 0 <= args.margin < 1:
            raise SitlatchError(f"margin {args.margin}: between 0 and 1")
        corners, rows = read_spec(args.limits)
        names = {r.name for r in rows.values()}
        open_reasons = {}
        for item in args.open:
            row, _, reason = item.partition("=")
            if row not in names or not reason.strip():
                raise SitlatchError(f"--open {item}: ROW=REASON with ROW one of {sorted(names)}")
            open_reasons[row] = reason.strip()
        wiring = read_wiring(args.wiring) if args.wiring else {}
        problem = Problem(corners, rows, args.margin, tuple(open_reasons), read_overrides(args.out), wiring)
        _fits()
        x = search(problem, args.maxiter, args.popsize, args.polish, args.jobs)
        design = design_from(x, problem.overrides, args.out)
        figs = predict(design, corners, rows, wiring=wiring)
    except SitlatchError as exc:
        print(f"sitlatch size: {exc}", file=sys.stderr)
        return 1
    print(f"{'row':<16} {'predicted':>10} {'limit':>8} {'less margin':>12}  where")
    for kind, (value, where) in figs.items():
        r = rows[kind]
        print(f"{r.name if kind != 'offset3' else 'offset_3sigma':<16} {value:>10.4g} {r.max:>8g} {problem.limit(kind):>12.4g}  {where}")
    miss = problem.misses(figs)
    elapsed = time.monotonic() - t0
    if miss:
        binding = ", ".join(f"{rows[k].name if k != 'offset3' else 'offset_3sigma'} ({figs[k][0]:.4g} against "
                            f"{problem.limit(k):.4g})" for k in miss)
        print(f"sitlatch size: infeasible: binding rows {binding}; nothing written ({elapsed:.0f} s)", file=sys.stderr)
        return 2
    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    run = (f"`sitlatch size dtdc` {' '.join(argv or sys.argv[1:])}; {when}; commit {_commit()}; "
           f"{elapsed:.0f} s with {args.jobs} worker(s)")
    text = toml_text(design, x, figs, problem, open_reasons, run)
    load_check = args.out.with_suffix(".toml.tmp")
    load_check.write_text(text)
    try:
        load(load_check)
    finally:
        pass
    os.replace(load_check, args.out)
    print(f"wrote {args.out} ({elapsed:.0f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
