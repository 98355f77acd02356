from __future__ import annotations

import argparse
import concurrent.futures
import datetime
import json
import math
import os
import resource
import sys
import tempfile
from collections.abc import Mapping, Sequence
import dataclasses
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pandas as pd
from scipy.optimize import least_squares

from sitlatch import SitlatchError, gmid, kit, ngspice

ROOT = Path(__file__).resolve().parent.parent
FITS = ROOT / "build" / "pelgrom"
FORMAT = 1
FLAVOURS = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt")
# the lengths the designs use, each a fitted L
DESIGN_L_UM = {"nfet_01v8": 0.15, "nfet_01v8_lvt": 0.5, "pfet_01v8": 0.25, "pfet_01v8_lvt": 0.35}

PROCESS = "tt"  # at its mismatch section, tt_mm
TEMP_C = 27.0
SEED = 5101  # base of every deck's .option seed
# Every instance draws its own VT because the kit's AGAUSS sits in each subcircuit instance's delvto.
# Every instance also loads its own copy of the binned model cards, so a flavour is split into decks.
INSTANCES = 100  # of each geometry
MIN_INSTANCES = 100
MAX_INSTANCES_PER_DECK = 800  # about 0.65 GB of ngspice memory for nfet_01v8

I0_A = 100e-9  # constant-current VT: |ID| = I0_A * W/L
VDS_V = 0.1  # |VDS|, linear region
BETA_OVERDRIVE_V = 0.5  # beta from |ID| at |VGS| = VT + 0.5 V
VGS_START_V, VGS_STOP_V, VGS_STEP_V = 0.2, 1.7, 0.01  # |VGS| sweep

# fitted geometries, every W at every L, two areas 16x apart at each L and the kit's least W (0.42 um)
FIT_W_UM = (0.42, 1.68, 6.72, 26.88)
FIT_L_UM = (0.15, 0.25, 0.5, 1.0, 2.0)
# held out of the fit, between the fitted W and L, to check the law
CHECK_WL_UM = ((1.0, 0.35), (4.0, 0.75))

RMS_MAX = 0.15  # rms of measured/law - 1 over the fitted geometries
DEV_MAX = 0.35  # |measured/law - 1| at any one geometry, checks included
AREA_RATIO_MIN = 16.0  # at each fitted L, two areas at least this far apart

PAIR = math.sqrt(2.0)  # sigma of the difference of two independent devices / sigma of one

LAW_TEXT = "sigma_pair = A * (1 + L0/L) * (1 + W0/W) * (1 + S0/(W*L)) / sqrt(W*L)"


def area_term(w_um: float | np.ndarray, l_um: float | np.ndarray) -> float | np.ndarray:
    """The Pelgrom area term of the law: sqrt(W L) in um (a sigma times it is in mV*um)."""
    return np.sqrt(np.multiply(w_um, l_um))


# plan and decks

@dataclass(frozen=True)
class Plan:
    """What is simulated: the geometries, the instance count and the measurement criterion."""

    fit_w_um: tuple[float, ...] = FIT_W_UM
    fit_l_um: tuple[float, ...] = FIT_L_UM
    check_wl_um: tuple[tuple[float, float], ...] = CHECK_WL_UM
    instances: int = INSTANCES
    seed: int = SEED
    max_instances_per_deck: int = MAX_INSTANCES_PER_DECK

    @property
    def geometries(self) -> list[tuple[float, float, str]]:
        """(W, L, role) in deck order: the fitted geometries by L then W, then the checks."""
        out = [(w, l, "fit") for l in self.fit_l_um for w in self.fit_w_um]
        return out + [(w, l, "check") for w, l in self.check_wl_um]

    def for_flavour(self, flavour: str) -> Plan:
        """The plan cut to a flavour's least L (pfet_01v8_lvt has no model under 0.35 um): the fitted L
        below it are dropped and the least L itself is fitted, so that the designs' L stays fitted."""
        min_l = kit.flavour(flavour).min_l
        ls = tuple(l for l in self.fit_l_um if l >= min_l - 1e-9)
        if not ls or abs(ls[0] - min_l) > 1e-9:
            ls = (min_l, *ls)
        checks = tuple((w, l) for w, l in self.check_wl_um if l >= min_l - 1e-9)
        return dataclasses.replace(self, fit_l_um=ls, check_wl_um=checks)

    def decks(self, flavour: str) -> list[tuple[str, int, list[tuple[float, float, str]]]]:
        """(name, seed, geometries) of each deck of a flavour."""
        per = max(1, self.max_instances_per_deck // self.instances)
        geoms = self.for_flavour(flavour).geometries
        base = self.seed + 1000 * list(kit.FLAVOURS).index(kit.flavour(flavour).name)
        return [(f"deck{k}", base + k, geoms[i:i + per]) for k, i in enumerate(range(0, len(geoms), per))]

    def header(self) -> dict:
        return {"corner": kit.MISMATCH_SECTIONS[PROCESS], "temp_c": TEMP_C, "seed": self.seed,
                "instances": self.instances, "fit_w_um": list(self.fit_w_um), "fit_l_um": list(self.fit_l_um),
                "check_wl_um": [list(g) for g in self.check_wl_um],
                "max_instances_per_deck": self.max_instances_per_deck,
                "criterion": {"i0_A": I0_A, "vds_V": VDS_V, "beta_overdrive_V": BETA_OVERDRIVE_V,
                              "vgs_sweep_V": [VGS_START_V, VGS_STOP_V, VGS_STEP_V]},
                "bounds": {"rms_max": RMS_MAX, "dev_max": DEV_MAX}}


PLAN = Plan()


def vgs_grid() -> np.ndarray:
    n = int(round((VGS_STOP_V - VGS_START_V) / VGS_STEP_V))
    return np.round(VGS_START_V + np.arange(n + 1) * VGS_STEP_V, 6)


def _id_vector(flavour: str, k: int) -> str:
    return f"@m.x{k}.msky130_fd_pr__{flavour}[id]"


def deck(flavour: str, geometries: Sequence[tuple[float, float, str]], instances: int, seed: int) -> str:
    """One mismatch deck: `instances` devices of each geometry on a shared gate and drain, a DC sweep
    of the gate, and one wrdata file of drain currents a geometry (g0.txt, g1.txt, ...)."""
    fl = kit.flavour(flavour)
    for w, l, _ in geometries:
        if w < fl.min_w - 1e-9 or l < fl.min_l - 1e-9:
            raise SitlatchError(f"{flavour} W={w:g} L={l:g} um: under the flavour's least W {fl.min_w} "
                                f"or L {fl.min_l} um")
    sign = -1 if fl.is_p else 1
    lines = [f"* Pelgrom mismatch deck: {flavour}, {len(geometries)} geometries x {instances} instances, "
             f"tt_mm {TEMP_C:g} C, seed {seed} (sitlatch.pelgrom)",
             ngspice.header(PROCESS, TEMP_C, mismatch=True).rstrip(),
             f".option seed={seed}",
             "* each instance draws its own VT mismatch (the kit's AGAUSS in each instance's delvto)",
             "Vg g 0 0",
             f"Vd d 0 {sign * VDS_V:g}"]
    k = 0
    for j, (w, l, role) in enumerate(geometries):
        lines.append(f"* geometry {j} ({role}): W={w:g} L={l:g} um, instances x{k} to x{k + instances - 1}")
        for _ in range(instances):
            lines.append(f"X{k} d g 0 0 sky130_fd_pr__{flavour} W={w:g} L={l:g} nf=1")
            k += 1
    names = [_id_vector(flavour, i) for i in range(k)]
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    # ngspice's save takes a limited number of arguments ("save: too many args." and nothing saved):
    # one line a geometry.
    for j in range(len(geometries)):
        lines.append("save " + " ".join(names[j * instances:(j + 1) * instances]))
    lines.append(f"dc vg {sign * VGS_START_V:g} {sign * VGS_STOP_V:g} {sign * VGS_STEP_V:g}")
    for j in range(len(geometries)):
        lines.append(f"wrdata g{j}.txt " + " ".join(names[j * instances:(j + 1) * instances]))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_sweep(path: Path, names: Sequence[str], vgs: np.ndarray) -> np.ndarray:
    """|ID| of each named vector, shape (len(vgs), len(names)); the sweep column must be vgs."""
    sweep, columns = gmid.read_wrdata(path, names, len(vgs))
    if not np.allclose(np.abs(sweep), vgs, atol=1e-6):
        raise SitlatchError(f"{path}: the sweep column is not |VGS| {vgs[0]:g} to {vgs[-1]:g} V")
    return np.abs(np.column_stack([columns[n] for n in names]))


def vt_and_beta_current(vgs: np.ndarray, ids: np.ndarray, w_um: float, l_um: float,
                        where: str) -> tuple[np.ndarray, np.ndarray]:
    """Per instance (columns of ids): VT (V) by the constant-current criterion and |ID| (A) at VT + 0.5 V."""
    target = I0_A * w_um / l_um
    vts, ibs = [], []
    for i in range(ids.shape[1]):
        cur = ids[:, i]
        if not np.all(np.diff(cur) > 0):
            raise SitlatchError(f"{where}, instance {i}: |ID| does not rise at every step of the VGS sweep; "
                                "not a sweep of this device (or nothing was saved)")
        if not cur[0] < target < cur[-1]:
            raise SitlatchError(f"{where}, instance {i}: |ID| = {target:.3g} A (the VT criterion) is not "
                                f"reached within |VGS| {vgs[0]:g} to {vgs[-1]:g} V")
        vt = float(np.interp(math.log(target), np.log(cur), vgs))
        if vt + BETA_OVERDRIVE_V > vgs[-1]:
            raise SitlatchError(f"{where}, instance {i}: VT + {BETA_OVERDRIVE_V:g} V = "
                                f"{vt + BETA_OVERDRIVE_V:.3f} V is past the sweep's end {vgs[-1]:g} V")
        vts.append(vt)
        ibs.append(float(np.interp(vt + BETA_OVERDRIVE_V, vgs, cur)))
    return np.array(vts), np.array(ibs)


SAMPLE_COLUMNS = ("w_um", "l_um", "role", "instance", "vt_V", "id_beta_A")


def measure(flavour: str, name: str, seed: int, geometries: Sequence[tuple[float, float, str]], instances: int,
            workdir: Path, timeout_s: float = 900) -> pd.DataFrame:
    """Run one deck; one row an instance: W, L, role, instance, VT and |ID| at VT + 0.5 V."""
    text = deck(flavour, geometries, instances, seed)
    ngspice.run(text, workdir, name=name, timeout_s=timeout_s)
    vgs = vgs_grid()
    rows = []
    for j, (w, l, role) in enumerate(geometries):
        names = [_id_vector(flavour, j * instances + i) for i in range(instances)]
        ids = read_sweep(workdir / f"g{j}.txt", names, vgs)
        vt, ib = vt_and_beta_current(vgs, ids, w, l, f"{workdir / f'g{j}.txt'} ({flavour} W={w:g} L={l:g})")
        rows.append(pd.DataFrame({"w_um": w, "l_um": l, "role": role, "instance": np.arange(instances),
                                  "vt_V": vt, "id_beta_A": ib}))
    return pd.concat(rows, ignore_index=True)


# spreads

@dataclass(frozen=True)
class Spread:
    """The measured spread of one geometry: single-device sigmas and their pair figures."""

    w_um: float
    l_um: float
    role: str  # "fit" or "check"
    n: int
    vt_mean_V: float
    sigma_vt_single_mV: float
    sigma_beta_single_pct: float
    corr_vt_beta: float

    @staticmethod
    def pair(sigma_single: float) -> float:
        """A pair difference from one device: sigma_pair = sqrt(2) * sigma_single (the one place)."""
        return PAIR * sigma_single

    @property
    def sigma_vt_pair_mV(self) -> float:
        return self.pair(self.sigma_vt_single_mV)

    @property
    def sigma_beta_pair_pct(self) -> float:
        return self.pair(self.sigma_beta_single_pct)

    @property
    def a_vt_pair_mVum(self) -> float:
        """sigma_pair(dVT) * sqrt(W L), mV*um."""
        return float(self.sigma_vt_pair_mV * area_term(self.w_um, self.l_um))

    @property
    def a_beta_pair_pctum(self) -> float:
        return float(self.sigma_beta_pair_pct * area_term(self.w_um, self.l_um))

    @property
    def where(self) -> str:
        return f"W={self.w_um:g} L={self.l_um:g} um"

    @classmethod
    def from_samples(cls, w_um: float, l_um: float, role: str, vt_V: np.ndarray, id_beta_A: np.ndarray,
                     where: str = "") -> Spread:
        vt_V, id_beta_A = np.asarray(vt_V, float), np.asarray(id_beta_A, float)
        at = f"{where}{': ' if where else ''}W={w_um:g} L={l_um:g} um"
        if len(vt_V) < 2 or len(vt_V) != len(id_beta_A):
            raise SitlatchError(f"{at}: {len(vt_V)} VT and {len(id_beta_A)} beta values; two or more, as many of each")
        if not (np.all(np.isfinite(vt_V)) and np.all(np.isfinite(id_beta_A))):
            raise SitlatchError(f"{at}: a VT or beta value is not a finite number")
        if not np.all(id_beta_A > 0):
            raise SitlatchError(f"{at}: a beta current is not positive")
        sigma_vt = float(np.std(vt_V, ddof=1)) * 1e3
        rel = id_beta_A / id_beta_A.mean() - 1.0
        sigma_beta = float(np.std(rel, ddof=1)) * 100
        if sigma_vt == 0.0:
            raise SitlatchError(f"{at}: all {len(vt_V)} instances have the same VT: no mismatch was drawn "
                                "(a deck outside the kit's mismatch section?)")
        corr = float(np.corrcoef(vt_V, rel)[0, 1]) if sigma_beta > 0 else 0.0
        return cls(float(w_um), float(l_um), role, len(vt_V), float(vt_V.mean()), sigma_vt, sigma_beta, corr)

    def to_json(self) -> dict:
        return {"w_um": self.w_um, "l_um": self.l_um, "role": self.role, "n": self.n, "vt_mean_V": self.vt_mean_V,
                "sigma_vt_single_mV": self.sigma_vt_single_mV, "sigma_vt_pair_mV": self.sigma_vt_pair_mV,
                "a_vt_pair_mVum": self.a_vt_pair_mVum, "sigma_beta_single_pct": self.sigma_beta_single_pct,
                "sigma_beta_pair_pct": self.sigma_beta_pair_pct, "a_beta_pair_pctum": self.a_beta_pair_pctum,
                "corr_vt_beta": self.corr_vt_beta}


def read_samples(path: Path) -> pd.DataFrame:
    """A samples CSV (one row an instance); a missing or garbled file, a missing column or a value
    that is no finite number fails."""
    if not path.is_file():
        raise SitlatchError(f"{path}: no such samples file")
    try:
        df = pd.read_csv(path, comment="#", skipinitialspace=True)
    except (ValueError, pd.errors.ParserError, UnicodeDecodeError) as exc:
        raise SitlatchError(f"{path}: not a readable samples CSV ({exc.__class__.__name__}: {exc})") from None
    missing = [c for c in SAMPLE_COLUMNS if c not in df.columns]
    if missing:
        raise SitlatchError(f"{path}: no column '{missing[0]}' (columns: {', '.join(SAMPLE_COLUMNS)})")
    if df.empty:
        raise SitlatchError(f"{path}: no samples")
    for col in ("w_um", "l_um", "vt_V", "id_beta_A"):
        values = pd.to_numeric(df[col], errors="coerce")
        bad = ~np.isfinite(values.to_numpy(float))
        if bad.any():
            row = int(np.argmax(bad))
            raise SitlatchError(f"{path}: row {row + 2}, column {col}: '{df[col].iloc[row]}' is not a finite number")
        df[col] = values
    roles = set(df["role"])
    if not roles <= {"fit", "check"}:
        raise SitlatchError(f"{path}: role {sorted(roles - {'fit', 'check'})[0]!r}; 'fit' or 'check' only")
    return df


def spreads(samples: pd.DataFrame, where: str = "") -> list[Spread]:
    """One Spread a (W, L) of the samples, in their order."""
    out = []
    for (w, l), group in samples.groupby(["w_um", "l_um"], sort=False):
        roles = set(group["role"])
        if len(roles) != 1:
            raise SitlatchError(f"{where}: W={w:g} L={l:g} um is both a fitted and a check geometry")
        out.append(Spread.from_samples(w, l, roles.pop(), group["vt_V"].to_numpy(), group["id_beta_A"].to_numpy(),
                                       where))
    return out


# the law and its fit

@dataclass(frozen=True)
class Law:
    """sigma_pair = a * (1 + l0/L) * (1 + w0/W) * (1 + s0/(W L)) / area_term(W, L)."""

    a: float  # pair coefficient: mV*um for VT
    l0_um: float
    w0_um: float
    s0_um2: float

    def sigma_pair(self, w_um: float | np.ndarray, l_um: float | np.ndarray) -> float | np.ndarray:
        w, l = np.asarray(w_um, float), np.asarray(l_um, float)
        return self.a * (1 + self.l0_um / l) * (1 + self.w0_um / w) * (1 + self.s0_um2 / (w * l)) / area_term(w, l)


def fit_law(w_um: np.ndarray, l_um: np.ndarray, sigma_pair: np.ndarray) -> Law:
    """Least squares of log(sigma_pair) over the geometries; L0, W0, S0 >= 0. A few fixed starts, the best kept."""
    w, l, y = (np.asarray(v, float) for v in (w_um, l_um, sigma_pair))

    def log_miss(p: np.ndarray) -> np.ndarray:
        return np.log(Law(*p).sigma_pair(w, l)) - np.log(y)

    a0 = float(np.exp(np.mean(np.log(y * area_term(w, l)))))
    best = None
    for start in (0.0, 0.05, 0.5):
        r = least_squares(log_miss, [a0, start, start, start * 0.1], bounds=([1e-12, 0, 0, 0], [np.inf] * 4),
                          method="trf", x_scale=[a0, 0.1, 0.1, 0.01], xtol=1e-12, ftol=1e-12, gtol=1e-12)
        if best is None or r.cost < best.cost:
            best = r
    return Law(*(float(v) for v in best.x))


@dataclass(frozen=True)
class Residual:
    rms: float  # over the fitted geometries
    max: float  # |deviation| at the worst geometry, checks included
    worst: Spread
    deviations: tuple[float, ...]  # measured / law - 1, one a geometry in order


def residual(law: Law, sp: Sequence[Spread]) -> Residual:
    dev = np.array([s.sigma_vt_pair_mV / float(law.sigma_pair(s.w_um, s.l_um)) - 1.0 for s in sp])
    fitted = np.array([s.role == "fit" for s in sp])
    k = int(np.argmax(np.abs(dev)))
    return Residual(float(np.sqrt(np.mean(dev[fitted] ** 2))), float(abs(dev[k])), sp[k],
                    tuple(float(d) for d in dev))


def check_residual(flavour: str, res: Residual) -> None:
    """Raise when the law misses the measured spreads by more than the bounds."""
    if res.rms > RMS_MAX:
        raise SitlatchError(f"{flavour}: the VT law misses the measured spreads by an rms of {res.rms:.1%} "
                            f"(bound {RMS_MAX:.0%}); the worst, {res.worst.where}, by {res.max:.1%}")
    if res.max > DEV_MAX:
        raise SitlatchError(f"{flavour}: the VT law misses the measured spread at {res.worst.where} "
                            f"({res.worst.role}) by {res.max:.1%} (bound {DEV_MAX:.0%}; rms {res.rms:.1%})")


def check_geometries(flavour: str, sp: Sequence[Spread], min_instances: int = MIN_INSTANCES) -> None:
    """Enough instances, three or more fitted geometries, and two areas 16x apart at every fitted L."""
    fitted = [s for s in sp if s.role == "fit"]
    if len(fitted) < 3:
        raise SitlatchError(f"{flavour}: {len(fitted)} fitted geometries; three or more are needed")
    for s in sp:
        if s.n < min_instances:
            raise SitlatchError(f"{flavour} {s.where}: {s.n} instances; {min_instances} or more are needed")
    for l in sorted({s.l_um for s in fitted}):
        areas = [s.w_um * s.l_um for s in fitted if s.l_um == l]
        if max(areas) < AREA_RATIO_MIN * min(areas) * (1 - 1e-9):
            raise SitlatchError(f"{flavour} L={l:g} um: fitted areas {min(areas):g} to {max(areas):g} um2; two "
                                f"{AREA_RATIO_MIN:g}x apart are needed so that a wrong area law shows")


@dataclass(frozen=True)
class Fit:
    """The fit of one flavour: its law, residual, beta bound, range and what made it."""

    flavour: str
    head: dict  # format, kit, kit version, flavour, plan header
    spreads: tuple[Spread, ...]
    vt: Law
    res: Residual
    beta_bound_pctum: float  # largest sigma_pair(dbeta/beta) * sqrt(W L) over the geometries
    beta_worst: Spread
    made: dict  # date, command, decks and their seeds

    @property
    def fitted(self) -> list[Spread]:
        return [s for s in self.spreads if s.role == "fit"]

    @property
    def w_range_um(self) -> tuple[float, float]:
        return min(s.w_um for s in self.fitted), max(s.w_um for s in self.fitted)

    @property
    def l_range_um(self) -> tuple[float, float]:
        return min(s.l_um for s in self.fitted), max(s.l_um for s in self.fitted)

    @property
    def area_range_um2(self) -> tuple[float, float]:
        return min(s.w_um * s.l_um for s in self.fitted), max(s.w_um * s.l_um for s in self.fitted)

    def beta_law(self) -> tuple[Law, Residual]:
        """The same law fitted to the beta spreads, for the record only (not gated): how far the beta
        spreads are from any area law."""
        fitted = self.fitted
        law = fit_law(np.array([s.w_um for s in fitted]), np.array([s.l_um for s in fitted]),
                      np.array([s.sigma_beta_pair_pct for s in fitted]))
        dev = np.array([s.sigma_beta_pair_pct / float(law.sigma_pair(s.w_um, s.l_um)) - 1 for s in self.spreads])
        mask = np.array([s.role == "fit" for s in self.spreads])
        k = int(np.argmax(np.abs(dev)))
        return law, Residual(float(np.sqrt(np.mean(dev[mask] ** 2))), float(abs(dev[k])), self.spreads[k],
                             tuple(float(d) for d in dev))

    def to_json(self) -> dict:
        blaw, bres = self.beta_law()
        return {**self.head,
                "law": LAW_TEXT,
                "units": {"sigma_pair_vt": "mV", "a_vt": "mV*um", "sigma_pair_beta": "%", "a_beta": "%*um",
                          "pair": "sigma of the difference of two devices = sqrt(2) * a single device's"},
                "vt": {"a_pair_mVum": self.vt.a, "l0_um": self.vt.l0_um, "w0_um": self.vt.w0_um,
                       "s0_um2": self.vt.s0_um2, "rms": self.res.rms, "max": self.res.max,
                       "worst_wl_um": [self.res.worst.w_um, self.res.worst.l_um]},
                "beta": {"bound_pair_pctum": self.beta_bound_pctum,
                         "worst_wl_um": [self.beta_worst.w_um, self.beta_worst.l_um],
                         "law_fit_for_record": {"a_pair_pctum": blaw.a, "l0_um": blaw.l0_um, "w0_um": blaw.w0_um,
                                                "s0_um2": blaw.s0_um2, "rms": bres.rms, "max": bres.max},
                         "note": "the kit draws no beta mismatch; the spread is the VT draw seen through the "
                                 "mobility; stored as a bound, no law gated"},
                "range": {"w_um": list(self.w_range_um), "l_um": list(self.l_range_um),
                          "area_um2": list(self.area_range_um2)},
                "geometries": [dict(s.to_json(), deviation=d) for s, d in zip(self.spreads, self.res.deviations)],
                "made": self.made}


def fit(flavour: str, sp: Sequence[Spread], head: dict, made: dict | None = None,
        min_instances: int = MIN_INSTANCES) -> Fit:
    """Fit the VT law to the fitted geometries, check it on all, and take the beta bound."""
    sp = tuple(sp)
    check_geometries(flavour, sp, min_instances)
    fitted = [s for s in sp if s.role == "fit"]
    law = fit_law(np.array([s.w_um for s in fitted]), np.array([s.l_um for s in fitted]),
                  np.array([s.sigma_vt_pair_mV for s in fitted]))
    res = residual(law, sp)
    check_residual(flavour, res)
    kb = int(np.argmax([s.a_beta_pair_pctum for s in sp]))
    return Fit(flavour, head, sp, law, res, sp[kb].a_beta_pair_pctum, sp[kb], made or {})


# lookup

def _served(fits: Mapping[str, Fit], flavour: str, w_um: float, l_um: float) -> Fit:
    kit.flavour(flavour)
    if flavour not in fits:
        raise SitlatchError(f"{flavour}: no Pelgrom fit loaded (loaded: {', '.join(sorted(fits)) or 'none'})")
    f = fits[flavour]
    at = f"{flavour} W={w_um:g} L={l_um:g} um"
    if not (math.isfinite(w_um) and math.isfinite(l_um)):
        raise SitlatchError(f"{at}: not a size")
    # every W is fitted at every L, so W and L in range put W*L inside the fitted areas too
    for what, x, (lo, hi) in (("W", w_um, f.w_range_um), ("L", l_um, f.l_range_um)):
        if not lo * (1 - 1e-9) <= x <= hi * (1 + 1e-9):
            raise SitlatchError(f"{at}: {what} = {x:g} um is outside the fitted range [{lo:g}, {hi:g}] um; "
                                "no extrapolation")
    return f


def sigma_vt_pair_mV(fits: Mapping[str, Fit], flavour: str, w_um: float, l_um: float) -> float:
    """sigma(dVT) of a pair of devices of total width w_um and length l_um, in mV."""
    return float(_served(fits, flavour, w_um, l_um).vt.sigma_pair(w_um, l_um))


def sigma_beta_pair_pct(fits: Mapping[str, Fit], flavour: str, w_um: float, l_um: float) -> float:
    """A bound on sigma(dbeta/beta) of a pair, in %: the largest measured A_beta over sqrt(W L)."""
    f = _served(fits, flavour, w_um, l_um)
    return float(f.beta_bound_pctum / area_term(w_um, l_um))


# files

def fit_path(flavour: str, where: Path = FITS) -> Path:
    return where / f"{flavour}.json"


def header(flavour: str, plan: Plan = PLAN) -> dict:
    """What a stored fit must match to be read: format, kit version, flavour and the plan."""
    return {"format": FORMAT, "generator": "sitlatch.pelgrom", "kit": kit.VARIANT, "kit_version": kit.kit_version(),
            "flavour": flavour, "model": kit.flavour(flavour).model, "plan": plan.for_flavour(flavour).header()}


def write_json(path: Path, data: dict) -> Path:
    """Write to a temporary file beside the target, then rename: no half-written file is left."""
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=path.parent, prefix=path.name, suffix=".tmp")
    try:
        with os.fdopen(fd, "w") as fh:
            json.dump(data, fh, indent=1, allow_nan=False)
            fh.write("\n")
        os.replace(tmp, path)
    finally:
        if os.path.exists(tmp):
            os.unlink(tmp)
    return path


def _finite(x: object, what: str) -> float:
    if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
        raise ValueError(f"{what} is {x!r}, not a finite number")
    return float(x)


def _no_constant(name: str) -> float:
    raise ValueError(f"{name} stands where a number must")


def load(path: Path, expect: dict | None = None) -> Fit:
    """Read a stored fit. Fails on a missing or garbled file, one made for another kit version, seed,
    count, grid or criterion (expect), and on one whose stored law misses its stored spreads by more
    than the bounds or whose pair figures are not sqrt(2) times its single ones."""
    if not path.is_file():
        raise SitlatchError(f"{path}: no such Pelgrom fit; build it with `sitlatch pelgrom`")
    try:
        data = json.loads(path.read_text(), parse_constant=_no_constant)
    except (OSError, ValueError, UnicodeDecodeError) as exc:
        raise SitlatchError(f"{path}: not a readable Pelgrom fit ({exc.__class__.__name__}: {exc})") from None
    if not isinstance(data, dict) or data.get("format") != FORMAT:
        got = data.get("format") if isinstance(data, dict) else None
        raise SitlatchError(f"{path}: fit format {got!r}, this sitlatch reads {FORMAT}")
    if expect is not None:
        for key, want in expect.items():
            if data.get(key) != want:
                raise SitlatchError(f"{path}: {key} is {data.get(key)!r}, {want!r} expected; rebuild it")
    try:
        flavour = str(data["flavour"])
        sp = []
        for g in data["geometries"]:
            s = Spread(_finite(g["w_um"], "w_um"), _finite(g["l_um"], "l_um"), str(g["role"]), int(g["n"]),
                       _finite(g["vt_mean_V"], "vt_mean_V"), _finite(g["sigma_vt_single_mV"], "sigma_vt_single_mV"),
                       _finite(g["sigma_beta_single_pct"], "sigma_beta_single_pct"),
                       _finite(g["corr_vt_beta"], "corr_vt_beta"))
            for key in ("sigma_vt_pair_mV", "a_vt_pair_mVum", "sigma_beta_pair_pct", "a_beta_pair_pctum"):
                stored = _finite(g[key], key)
                if not math.isclose(stored, getattr(s, key), rel_tol=1e-9, abs_tol=1e-12):
                    raise ValueError(f"{s.where}: {key} {stored:g} is not sqrt(2) (and sqrt(WL)) times the "
                                     f"single-device figure, {getattr(s, key):g}")
            if s.role not in ("fit", "check") or s.sigma_vt_single_mV <= 0:
                raise ValueError(f"{s.where}: role {s.role!r} or sigma {s.sigma_vt_single_mV:g}")
            sp.append(s)
        v = data["vt"]
        law = Law(_finite(v["a_pair_mVum"], "a_pair_mVum"), _finite(v["l0_um"], "l0_um"),
                  _finite(v["w0_um"], "w0_um"), _finite(v["s0_um2"], "s0_um2"))
        if law.a <= 0 or min(law.l0_um, law.w0_um, law.s0_um2) < 0:
            raise ValueError(f"law coefficients {law}: A > 0 and L0, W0, S0 >= 0 expected")
        bound = _finite(data["beta"]["bound_pair_pctum"], "bound_pair_pctum")
        made = dict(data.get("made", {}))
        head = {k: data[k] for k in ("format", "generator", "kit", "kit_version", "flavour", "model", "plan")}
    except (KeyError, TypeError, ValueError, AttributeError) as exc:
        raise SitlatchError(f"{path}: not a readable Pelgrom fit ({exc.__class__.__name__}: {exc})") from None
    if not sp:
        raise SitlatchError(f"{path}: no geometries")
    check_geometries(f"{path}: {flavour}", sp)
    res = residual(law, sp)
    check_residual(f"{path}: {flavour}", res)
    kb = int(np.argmax([s.a_beta_pair_pctum for s in sp]))
    if not math.isclose(bound, sp[kb].a_beta_pair_pctum, rel_tol=1e-9):
        raise SitlatchError(f"{path}: beta bound {bound:g} %*um is not the largest stored A_beta, "
                            f"{sp[kb].a_beta_pair_pctum:g} at {sp[kb].where}")
    return Fit(flavour, head, tuple(sp), law, res, bound, sp[kb], made)


# build

def _measure_job(flavour: str, name: str, seed: int, geoms: list, instances: int, workdir: Path) -> pd.DataFrame:
    return measure(flavour, name, seed, geoms, instances, workdir / name)


def _commit() -> str:
    """The project's commit, and whether the work tree held changes, when a fit was made."""
    import subprocess

    git = ["git", "-C", str(ROOT)]
    try:
        head = subprocess.run(git + ["rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(git + ["status", "--porcelain"], capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + (" with uncommitted work" if dirty else "")


def build_all(flavours: Sequence[str] = FLAVOURS, plan: Plan = PLAN, where: Path = FITS, work: Path | None = None,
              jobs: int = 3, force: bool = False, command: str | None = None) -> dict[str, Fit]:
    """Fit every flavour whose stored fit is missing or stale (all with force); decks of all flavours run
    in parallel, one ngspice run a worker, its own folder. Returns every requested flavour's fit."""
    work = work or where / "work"
    out: dict[str, Fit] = {}
    todo = []
    for fl in flavours:
        kit.flavour(fl)
        if not force:
            try:
                out[fl] = load(fit_path(fl, where), expect=header(fl, plan))
                continue
            except SitlatchError:
                pass
        todo.append(fl)
    if not todo:
        return out
    decks = {fl: plan.decks(fl) for fl in todo}
    frames: dict[tuple[str, int], pd.DataFrame] = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {pool.submit(_measure_job, fl, name, seed, geoms, plan.instances, work / fl): (fl, k)
                   for fl in todo for k, (name, seed, geoms) in enumerate(decks[fl])}
        try:
            for fut in concurrent.futures.as_completed(futures):
                frames[futures[fut]] = fut.result()
        except BaseException:
            for other in futures:
                other.cancel()  # decks not started yet; a running one ends by itself
            raise
    for fl in todo:
        samples = pd.concat([frames[(fl, k)] for k in range(len(decks[fl]))], ignore_index=True)
        csv = work / fl / "samples.csv"
        csv.parent.mkdir(parents=True, exist_ok=True)
        samples.to_csv(csv, index=False, float_format="%.9g")
        made = {"date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
                "command": command or "sitlatch.pelgrom.build_all(" + ", ".join(flavours) + ")",
                "commit": _commit(),
                "decks": [{"name": n, "seed": s, "geometries": [[w, l] for w, l, _ in g]} for n, s, g in decks[fl]],
                "samples": str(csv.relative_to(ROOT) if csv.is_relative_to(ROOT) else csv)}
        f = fit(fl, spreads(samples, str(csv)), header(fl, plan), made)
        write_json(fit_path(fl, where), f.to_json())
        out[fl] = load(fit_path(fl, where), expect=header(fl, plan))
        print(f"wrote {fit_path(fl, where)}", flush=True)
    return out


def ensure(flavours: Sequence[str] = FLAVOURS, plan: Plan = PLAN, where: Path = FITS) -> dict[str, Fit]:
    """The fits, each rebuilt first when missing, garbled or stale (never read stale)."""
    return build_all(flavours, plan, where)


# report

def markdown(fits: Mapping[str, Fit]) -> str:
    """The tables of doc/models.md: per-geometry spreads and the law of each flavour."""
    out = []
    for fl, f in fits.items():
        out += [f"### {fl}", "",
                f"Law (pair): A_VT = {f.vt.a:.3f} mV*um, L0 = {f.vt.l0_um:.4f} um, W0 = {f.vt.w0_um:.4f} um, "
                f"S0 = {f.vt.s0_um2:.4f} um2; residual rms {f.res.rms:.1%} over the fitted geometries, largest "
                f"{f.res.max:.1%} at {f.res.worst.where} (bounds {RMS_MAX:.0%}, {DEV_MAX:.0%}). "
                f"A_beta bound (pair) {f.beta_bound_pctum:.3f} %*um, at {f.beta_worst.where}. "
                f"Run: {f.made.get('date', '?')}, seeds {', '.join(str(d['seed']) for d in f.made.get('decks', []))}, "
                f"{f.spreads[0].n} instances a geometry.", "",
                "| W um | L um | role | VT mean V | sigma dVT single mV | sigma dVT pair mV | pair x sqrt(WL) mV*um "
                "| law mV | measured/law - 1 | sigma dbeta/beta pair % | pair x sqrt(WL) %*um | corr(dVT, dbeta) |",
                "|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for s, d in zip(f.spreads, f.res.deviations):
            out.append(f"| {s.w_um:g} | {s.l_um:g} | {s.role} | {s.vt_mean_V:.3f} | {s.sigma_vt_single_mV:.2f} | "
                       f"{s.sigma_vt_pair_mV:.2f} | {s.a_vt_pair_mVum:.2f} | "
                       f"{float(f.vt.sigma_pair(s.w_um, s.l_um)):.2f} | "
                       f"{d:+.1%} | {s.sigma_beta_pair_pct:.3f} | {s.a_beta_pair_pctum:.3f} | {s.corr_vt_beta:+.3f} |")
        out += ["", "Law: sigma_pair(dVT) x sqrt(WL), mV*um, at the fitted L and W:", "",
                "| L um | " + " | ".join(f"W {w:g}" for w in sorted({s.w_um for s in f.fitted})) + " |",
                "|---|" + "---|" * len({s.w_um for s in f.fitted})]
        for l in sorted({s.l_um for s in f.fitted}):
            vals = [float(f.vt.sigma_pair(w, l) * area_term(w, l)) for w in sorted({s.w_um for s in f.fitted})]
            out.append(f"| {l:g} | " + " | ".join(f"{v:.2f}" for v in vals) + " |")
        out.append("")
    return "\n".join(out)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="sitlatch pelgrom", description="fit the Pelgrom mismatch coefficients")
    parser.add_argument("flavours", nargs="*", default=list(FLAVOURS))
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once (default 3)")
    parser.add_argument("--kit", default="sky130", help="process kit (sky130 only)")
    parser.add_argument("--force", action="store_true", help="rebuild even a fit that is up to date")
    parser.add_argument("--markdown", action="store_true", help="print the tables of doc/models.md")
    argv = sys.argv[1:] if argv is None else list(argv)
    args = parser.parse_args(argv)
    try:
        kit.check_kit(args.kit)
        for fl in args.flavours:
            kit.flavour(fl)
        fits = build_all(tuple(args.flavours), jobs=args.jobs, force=args.force,
                         command=" ".join(["sitlatch pelgrom", *argv]))
    except SitlatchError as exc:
        print(f"sitlatch pelgrom: {exc}", file=sys.stderr)
        return 1
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    for fl, f in fits.items():
        print(f"{fit_path(fl)}: A_VT {f.vt.a:.3f} mV*um (pair), L0 {f.vt.l0_um:.4f} um, W0 {f.vt.w0_um:.4f} um, "
              f"S0 {f.vt.s0_um2:.4f} um2; rms {f.res.rms:.1%}, largest {f.res.max:.1%} at {f.res.worst.where}; "
              f"A_beta bound {f.beta_bound_pctum:.3f} %*um")
    cpu_s = ru.ru_utime + ru.ru_stime
    print(f"ngspice CPU time of this command: {cpu_s:.1f} s (user + system)" if cpu_s > 0
          else "every fit up to date: nothing simulated")
    if args.markdown:
        print(markdown(fits))
    return 0


if __name__ == "__main__":
    sys.exit(main())
