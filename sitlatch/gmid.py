from __future__ import annotations

import argparse
import concurrent.futures
import functools
import io
import json
import math
import os
import sys
import tempfile
import zipfile
import zlib
from collections.abc import Sequence
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from sitlatch import SitlatchError, kit, ngspice

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "tables"
FORMAT = 4
# BSIM4's values at each point. cgs and cgd are transcapacitances, negative where the gate charge falls as that
# node rises, and cdd is the intrinsic part only, so a drain node's capacitance is capbd - cgd.
SWEPT = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdd", "vth", "capbd", "capbs", "ibd")
# drain-current noise densities (A^2/Hz) with every terminal held: white (channel and parasitic resistors)
# and flicker at 1 kHz and 1 MHz
NOISE = ("sid_th", "sid_fl_1khz", "sid_fl_1mhz")
QUANTITIES = SWEPT + NOISE
NOISE_HZ = (1e3, 1e6)
PROCESSES = ("tt", "ss", "ff")
TEMPS = (-40, 27, 125)
FLAVOURS = ("nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt")  # the lvt flavours: input-stage study


@dataclass(frozen=True)
class Grid:
    w: tuple[float, ...] = (0.42, 1.0, 2.0, 5.0)
    l: tuple[float, ...] = (0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0)
    vds: tuple[float, ...] = (0.05, 0.1, 0.2, 0.3, 0.45, 0.6, 0.9, 1.2, 1.5, 1.8)
    vsb: tuple[float, ...] = (0.0, 0.3, 0.6)
    vgs_step: float = 0.01
    vgs_max: float = 1.8
    # a .noise run costs several points of the DC sweep, so it runs at every tenth VGS only and the densities
    # between are interpolated (spread_noise)
    noise_every: int = 10

    @property
    def vgs(self) -> np.ndarray:
        n = int(round(self.vgs_max / self.vgs_step))
        return np.round(np.arange(n + 1) * self.vgs_step, 6)

    @property
    def noise_index(self) -> np.ndarray:
        """Indices into vgs of the points where .noise runs: every noise_every-th, and the last."""
        n = len(self.vgs)
        if self.noise_every < 1:
            raise SitlatchError(f"noise_every = {self.noise_every}: one or more")
        return np.unique(np.append(np.arange(0, n, self.noise_every), n - 1))

    def for_flavour(self, flavour: str) -> Grid:
        """The grid cut to the flavour's least W and L (pfet_01v8_lvt starts at L = 0.35 um)."""
        fl = kit.flavour(flavour)
        ws = tuple(w for w in self.w if w >= fl.min_w - 1e-9)
        ls = tuple(l for l in self.l if l >= fl.min_l - 1e-9)
        if not ws or not ls:
            raise SitlatchError(f"{flavour}: no grid point at or above its least W {fl.min_w} and L {fl.min_l} um")
        return Grid(ws, ls, self.vds, self.vsb, self.vgs_step, self.vgs_max, self.noise_every)

    def header(self) -> dict:
        return {"w": list(self.w), "l": list(self.l), "vds": list(self.vds), "vsb": list(self.vsb),
                "vgs_step": self.vgs_step, "vgs_max": self.vgs_max, "noise_every": self.noise_every,
                "noise_hz": list(NOISE_HZ)}


GRID = Grid()


def corner_name(process: str, temp: float) -> str:
    return f"{process}_{int(temp)}C".replace("-", "m")


def table_path(flavour: str, process: str, temp: float, where: Path = TABLES) -> Path:
    return where / f"{flavour}_{corner_name(process, temp)}.npz"


def _param(i: int, flavour: str, q: str) -> str:
    return f"@m.x{i}.msky130_fd_pr__{flavour}[{q}]"


def _noise_names(i: int, flavour: str) -> tuple[str, str]:
    """The noise1 vectors of instance i: its whole drain-current noise and its flicker part (A/sqrt(Hz))."""
    total = f"onoise.m.x{i}.msky130_fd_pr__{flavour}"
    return total, f"{total}.1overf"


def deck(flavour: str, process: str, temp: float, grid: Grid) -> str:
    """One deck: every (W, L) an instance under shared sources, each written as the project's netlists write
    it. The control block sweeps VGS for each VSB and VDS and writes one text file a (VSB, VDS), then runs
    .noise at the grid's noise points, the drain current read through a 1 ohm transresistance, and writes
    each instance's noise densities at NOISE_HZ."""
    kit.flavour(flavour)
    if process not in PROCESSES:
        raise SitlatchError(f"process '{process}': one of {', '.join(PROCESSES)}")
    sign = -1 if kit.flavour(flavour).is_p else 1
    lines = [f"* gm/ID sweep of {flavour} at {process}, {temp} C (sitlatch.gmid)", ngspice.header(process, temp),
             "Vg g 0 dc 0 ac 1", "Vd d s 0", "Vs s 0 0", "Vb b 0 0", "Hsense sense 0 Vs 1"]
    pairs = [(w, l) for w in grid.w for l in grid.l]
    for i, (w, l) in enumerate(pairs):
        lines.append(kit.mos_line(str(i), "d", "g", "0", "b", flavour, w, l))
    names = [_param(i, flavour, q) for i in range(len(pairs)) for q in SWEPT]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(names)]
    for a, vsb in enumerate(grid.vsb):
        lines.append(f"alter vb dc = {-sign * vsb:g}")
        for b, vds in enumerate(grid.vds):
            lines.append(f"alter vd dc = {sign * vds:g}")
            lines.append(f"dc vg 0 {sign * grid.vgs_max:g} {sign * grid.vgs_step:g}")
            lines.append(f"wrdata sweep_{a}_{b}.txt " + " ".join(names))

    # noise, one plot a VGS appended to a raw file a (VSB, VDS). The sweep's save list is dropped first,
    # since every saved operating-point value is otherwise computed again at each .noise, and the whole
    # plot is written because reading each instance's two vectors out of it by name costs more than writing
    # all of them.
    vgs_list = " ".join(f"{sign * v:g}" for v in grid.vgs[grid.noise_index])
    lines += ["destroy all", "delete all", "set appendwrite", "set filetype=binary"]
    for a, vsb in enumerate(grid.vsb):
        lines.append(f"alter vb dc = {-sign * vsb:g}")
        for b, vds in enumerate(grid.vds):
            lines += [f"alter vd dc = {sign * vds:g}", f"foreach vgs {vgs_list}", "alter vg dc = $vgs",
                      f"noise v(sense) vg lin 2 {NOISE_HZ[0]:g} {NOISE_HZ[1]:g} 1", "setplot noise1",
                      f"write noise_{a}_{b}.raw", "destroy all", "end"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep(flavour: str, process: str, temp: float, grid: Grid, workdir: Path) -> dict[str, np.ndarray]:
    """Run the deck; arrays [q] of shape (W, L, VSB, VDS, VGS), PMOS as magnitudes."""
    grid = grid.for_flavour(flavour)
    workdir.mkdir(parents=True, exist_ok=True)
    for old in workdir.glob("noise_*.raw"):
        old.unlink()  # ngspice appends to these
    ngspice.run(deck(flavour, process, temp, grid), workdir, name="sweep", timeout_s=1800)
    nw, nl, nv = len(grid.w), len(grid.l), len(grid.vgs)
    shape = (nw, nl, len(grid.vsb), len(grid.vds), nv)
    out = {q: np.empty(shape) for q in SWEPT}
    names = [_param(i, flavour, q) for i in range(nw * nl) for q in SWEPT]
    for a in range(len(grid.vsb)):
        for b in range(len(grid.vds)):
            _, data = read_wrdata(workdir / f"sweep_{a}_{b}.txt", names, nv)
            for i in range(nw * nl):
                for q in SWEPT:
                    out[q][i // nl, i % nl, a, b, :] = data[_param(i, flavour, q)]
    if kit.flavour(flavour).is_p:
        for q in ("id", "vth"):
            out[q] = np.abs(out[q])
    out["ibd"] = np.abs(out["ibd"])  # the drain junction's leakage, a magnitude for both polarities

    # noise at the noise points
    runs = len(grid.noise_index)
    coarse = {q: np.empty(shape[:4] + (runs,)) for q in NOISE}
    for a in range(len(grid.vsb)):
        for b in range(len(grid.vds)):
            path = workdir / f"noise_{a}_{b}.raw"
            spectra = read_noise(path, [n for i in range(nw * nl) for n in _noise_names(i, flavour)], runs)
            for i in range(nw * nl):
                total, flicker = _noise_names(i, flavour)
                dens = densities(spectra[total], spectra[flicker], f"{path} instance X{i}")
                for q in NOISE:
                    coarse[q][i // nl, i % nl, a, b, :] = dens[q]
    out.update(spread_noise(grid, coarse, out["gm"]))

    # the sweep's own files are some 60 MB a table, which signoff's copies of the project would carry
    for scratch in [*workdir.glob("noise_*.raw"), *workdir.glob("sweep_*.txt")]:
        scratch.unlink()
    return out


def read_noise(path: Path, names: Sequence[str], runs: int) -> dict[str, np.ndarray]:
    """The named vectors of an appended binary raw file of noise1 plots, one plot (at the frequencies of
    NOISE_HZ) a .noise run: arrays of shape (runs, frequencies), densities in units/sqrt(Hz)."""
    if not path.is_file():
        raise SitlatchError(f"{path}: ngspice wrote no noise data")
    blob = path.read_bytes()
    rows = len(NOISE_HZ)
    out = {n: np.empty((runs, rows)) for n in names}
    pos = 0
    for k in range(runs):
        where = f"{path}: plot {k + 1} of {runs}"
        end = blob.find(b"Binary:\n", pos)
        if end < 0:
            raise SitlatchError(f"{where}: missing or cut short")
        head = blob[pos:end].decode("latin-1").splitlines()
        fields = {line.split(":", 1)[0]: line.split(":", 1)[1].strip() for line in head if ":" in line[:20]}
        try:
            nvars, npoints = int(fields["No. Variables"]), int(fields["No. Points"])
            variables = [line.split()[1] for line in head[head.index("Variables:") + 1:]]
        except (KeyError, ValueError, IndexError):
            raise SitlatchError(f"{where}: not a raw file header") from None
        if fields.get("Flags") != "real" or not fields.get("Plotname", "").startswith("Noise Spectral Density"):
            raise SitlatchError(f"{where}: not a real noise spectrum ({fields.get('Plotname')}, {fields.get('Flags')})")
        if npoints != rows or len(variables) != nvars or variables[0] != "frequency":
            raise SitlatchError(f"{where}: {npoints} points of {nvars} variables, {rows} frequencies expected")
        pos = end + len(b"Binary:\n")
        size = 8 * nvars * npoints
        if len(blob) < pos + size:
            raise SitlatchError(f"{where}: cut short")
        values = np.frombuffer(blob, dtype="<f8", count=nvars * npoints, offset=pos).reshape(npoints, nvars)
        pos += size
        if not np.allclose(values[:, 0], NOISE_HZ, rtol=1e-9):
            raise SitlatchError(f"{where}: at {list(values[:, 0])} Hz, {list(NOISE_HZ)} expected")
        index = {v: j for j, v in enumerate(variables)}
        for n in names:
            if n not in index:
                raise SitlatchError(f"{where}: no vector {n}")
            column = values[:, index[n]]
            if not np.all(np.isfinite(column)) or np.any(column < 0):
                raise SitlatchError(f"{where}: {n} holds values that are not finite or are negative")
            out[n][k] = column
    if pos != len(blob):
        raise SitlatchError(f"{path}: {len(blob) - pos} bytes after the {runs} plots expected")
    return out


def densities(total: np.ndarray, flicker: np.ndarray, where: str) -> dict[str, np.ndarray]:
    """Power densities (A^2/Hz) from one device's amplitude densities at NOISE_HZ, arrays of shape (runs,
    frequencies): the white part is the whole less the flicker at the highest frequency."""
    white = total[:, -1] ** 2 - flicker[:, -1] ** 2
    if np.any(white <= 0):
        k = int(np.argmax(white <= 0))
        raise SitlatchError(f"{where}: no white noise left at {NOISE_HZ[-1]:g} Hz in run {k + 1} "
                            f"(whole {total[k, -1]:.6g}, flicker {flicker[k, -1]:.6g} A/sqrt(Hz))")
    return {"sid_th": white, "sid_fl_1khz": flicker[:, 0] ** 2, "sid_fl_1mhz": flicker[:, 1] ** 2}


def spread_noise(grid: Grid, coarse: dict[str, np.ndarray], gm: np.ndarray) -> dict[str, np.ndarray]:
    """The densities at every VGS from those at the noise points: the logarithm of each density over gm is
    interpolated in VGS (monotone cubic, so that it makes no new extremes) and multiplied back. At the noise
    points this is the density itself."""
    index = grid.noise_index
    vgs = grid.vgs
    if np.any(gm <= 0):
        raise SitlatchError("gm is not positive at every point; the noise densities cannot be spread in VGS")
    out = {}
    for q in NOISE:
        if np.any(coarse[q] <= 0):
            raise SitlatchError(f"{q}: a density that is not positive; the noise output is garbled")
        ratio = np.log(coarse[q] / gm[..., index])
        out[q] = np.exp(PchipInterpolator(vgs[index], ratio, axis=-1)(vgs)) * gm
    return out


def read_wrdata(path: Path, names: Sequence[str], rows: int) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    """The sweep column (the first) and the named columns of an ngspice wrdata file with its header line."""
    if not path.is_file():
        raise SitlatchError(f"{path}: ngspice wrote no sweep data")
    text = path.read_text().splitlines()
    if not text:
        raise SitlatchError(f"{path}: empty")
    head = text[0].split()
    missing = [n for n in names if n not in head]
    if missing:
        raise SitlatchError(f"{path}: no column {missing[0]}")
    try:
        values = np.loadtxt(io.StringIO("\n".join(text[1:])), ndmin=2)
    except ValueError as exc:
        raise SitlatchError(f"{path}: unreadable ({exc})") from None
    if values.shape != (rows, len(head)) or not np.all(np.isfinite(values)):
        raise SitlatchError(f"{path}: {values.shape} values, {rows} x {len(head)} expected, all finite")
    return values[:, 0], {n: values[:, head.index(n)] for n in names}


def header(flavour: str, process: str, temp: float, grid: Grid) -> dict:
    return {"format": FORMAT, "kit": "sky130A", "kit_version": kit.kit_version(), "flavour": flavour,
            "process": process, "temp": temp, "grid": grid.for_flavour(flavour).header(),
            "quantities": list(QUANTITIES)}


def write_table(path: Path, head: dict, arrays: dict[str, np.ndarray]) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=path.parent, prefix=path.name, suffix=".tmp")
    try:
        with os.fdopen(fd, "wb") as fh:
            np.savez_compressed(fh, header=np.array(json.dumps(head, sort_keys=True)), **arrays)
        os.replace(tmp, path)
    finally:
        if os.path.exists(tmp):
            os.unlink(tmp)
    return path


@dataclass
class Table:
    head: dict
    data: dict[str, np.ndarray] = field(repr=False)

    @functools.cached_property
    def grid(self) -> Grid:
        g = self.head["grid"]
        return Grid(tuple(g["w"]), tuple(g["l"]), tuple(g["vds"]), tuple(g["vsb"]), g["vgs_step"], g["vgs_max"])

    @functools.cached_property
    def stacked(self) -> np.ndarray:
        """Every quantity in one array, quantity last: (W, L, VSB, VDS, VGS, quantity)."""
        return np.stack([self.data[q] for q in QUANTITIES], axis=-1)


def load(path: Path, expect: dict | None = None) -> Table:
    """Read a table; fails on a missing, garbled or unexpected one (another kit version or grid)."""
    if not path.is_file():
        raise SitlatchError(f"{path}: no such table; build it with `sitlatch gmid`")
    try:
        with np.load(path, allow_pickle=False) as z:
            head = json.loads(str(z["header"]))
            data = {q: np.array(z[q]) for q in head["quantities"]}
    except (ValueError, KeyError, OSError, EOFError, TypeError, zipfile.BadZipFile, zlib.error) as exc:
        raise SitlatchError(f"{path}: not a readable gm/ID table ({exc.__class__.__name__}: {exc})") from None
    if head.get("format") != FORMAT:
        raise SitlatchError(f"{path}: table format {head.get('format')}, this sitlatch reads {FORMAT}")
    if expect is not None:
        for key, want in expect.items():
            if head.get(key) != want:
                raise SitlatchError(f"{path}: {key} is {head.get(key)!r}, {want!r} expected; rebuild it")
    table = Table(head, data)
    g = table.grid
    shape = (len(g.w), len(g.l), len(g.vsb), len(g.vds), len(g.vgs))
    for q in QUANTITIES:
        if q not in data or data[q].shape != shape:
            raise SitlatchError(f"{path}: quantity {q} missing or not of shape {shape}")
        if not np.all(np.isfinite(data[q])):
            raise SitlatchError(f"{path}: quantity {q} holds values that are not finite")
        if q in NOISE and not np.all(data[q] > 0):
            raise SitlatchError(f"{path}: noise density {q} is not positive at every point")
    rising = data["id"][..., -1] > data["id"][..., 0]
    if not np.all(rising):
        raise SitlatchError(f"{path}: id does not rise from the first to the last VGS on {int((~rising).sum())} "
                            "curves; an axis is swapped or reversed, or the table is not a sweep in VGS")
    return table


def build(flavour: str, process: str, temp: float, grid: Grid = GRID, where: Path = TABLES,
          work: Path | None = None) -> Path:
    """Sweep and write one table (atomically); returns its path."""
    head = header(flavour, process, temp, grid)
    workdir = (work or ROOT / "build" / "gmid") / f"{flavour}_{corner_name(process, temp)}"
    arrays = sweep(flavour, process, temp, grid, workdir)
    return write_table(table_path(flavour, process, temp, where), head, arrays)


def ensure(flavour: str, process: str, temp: float, grid: Grid = GRID, where: Path = TABLES,
           work: Path | None = None) -> Table:
    """The table, rebuilt first when missing, unreadable or made for another kit version or grid."""
    path = table_path(flavour, process, temp, where)
    head = header(flavour, process, temp, grid)
    try:
        return load(path, expect=head)
    except SitlatchError:
        build(flavour, process, temp, grid, where, work)
        return load(path, expect=head)


def build_all(flavours: tuple[str, ...] = FLAVOURS, grid: Grid = GRID, where: Path = TABLES,
              jobs: int | None = None) -> list[Path]:
    """Every missing or stale table, corners in parallel (one worker, one folder, one ngspice thread each)."""
    todo = []
    for fl in flavours:
        for p in PROCESSES:
            for t in TEMPS:
                path = table_path(fl, p, t, where)
                try:
                    load(path, expect=header(fl, p, t, grid))
                except SitlatchError:
                    todo.append((fl, p, t))
    jobs = jobs or max(1, (os.cpu_count() or 1))
    done = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(build, fl, p, t, grid, where): (fl, p, t) for fl, p, t in todo}
        for fut in concurrent.futures.as_completed(futures):
            done.append(fut.result())
            print(f"wrote {done[-1]}", flush=True)
    return done


# lookup

def _bracket(values: tuple[float, ...], x: float, what: str, log: bool = False) -> list[tuple[int, float]]:
    """Grid indices around x with their weights; x outside the grid is an error."""
    lo, hi = values[0], values[-1]
    if not (lo - 1e-9 <= x <= hi + 1e-9):
        raise SitlatchError(f"{what} = {x:g}: outside the table's grid [{lo:g}, {hi:g}]; no extrapolation")
    for i, v in enumerate(values):
        if abs(v - x) <= 1e-9:
            return [(i, 1.0)]
    j = next(i for i, v in enumerate(values) if v > x)
    a, b = values[j - 1], values[j]
    f = (math.log(x) - math.log(a)) / (math.log(b) - math.log(a)) if log else (x - a) / (b - a)
    return [(j - 1, 1.0 - f), (j, f)]


def _at_gm_id(table: Table, iw: int, il: int, ia: int, ib: int, gm_id: float, where: str) -> dict[str, float]:
    """Quantities at the VGS where gm/ID equals gm_id, on the side above the gm/ID peak."""
    vgs = table.grid.vgs
    idv = table.data["id"][iw, il, ia, ib]
    gmv = table.data["gm"][iw, il, ia, ib]
    with np.errstate(divide="ignore", invalid="ignore"):
        ratio = np.where(idv > 0, gmv / idv, np.nan)
    peak = int(np.nanargmax(ratio))
    branch = ratio[peak:]
    if not (np.nanmin(branch) <= gm_id <= branch[0]):
        raise SitlatchError(f"gm/ID = {gm_id:g} /V at {where}: outside the table's range "
                            f"[{np.nanmin(branch):.3g}, {branch[0]:.3g}] /V")
    k = int(np.argmax(branch <= gm_id))  # first point at or below the target, falling branch
    if k == 0:
        f, k = 0.0, 1
    else:
        f = (branch[k - 1] - gm_id) / (branch[k - 1] - branch[k])
    i0, i1 = peak + k - 1, peak + k
    out = {"vgs": float(vgs[i0] + f * (vgs[i1] - vgs[i0]))}
    for q in QUANTITIES:
        arr = table.data[q][iw, il, ia, ib]
        out[q] = float(arr[i0] + f * (arr[i1] - arr[i0]))
    return out


def point(table: Table, l: float, vds: float, vsb: float, gm_id: float, w: float = 1.0) -> dict[str, float]:
    """The device of width w um at gm/ID (1/V): vgs, id (A), id_w (A/um), gm, gds, cgg, ... (per the
    device of width w), gm_gds, ft_hz."""
    g = table.grid
    where = f"{table.head['flavour']} {corner_name(table.head['process'], table.head['temp'])} W={w:g} L={l:g} VDS={vds:g} VSB={vsb:g}"
    ws = _bracket(g.w, w, "W", log=True)
    ls = _bracket(g.l, l, "L", log=True)
    vas = _bracket(g.vsb, vsb, "VSB")
    vbs = _bracket(g.vds, vds, "VDS")
    acc: dict[str, float] = {}
    for iw, fw in ws:
        for il, fl in ls:
            for ia, fa in vas:
                for ib, fb in vbs:
                    weight = fw * fl * fa * fb
                    if weight == 0:
                        continue
                    at = _at_gm_id(table, iw, il, ia, ib, gm_id, where)
                    scale = 1.0 / g.w[iw]  # per um of width, then to w
                    for q, v in at.items():
                        v = v if q in ("vgs", "vth") else v * scale
                        acc[q] = acc.get(q, 0.0) + weight * v
    out = {q: (v if q in ("vgs", "vth") else v * w) for q, v in acc.items()}
    out["id_w"] = acc["id"]
    out["gm_gds"] = out["gm"] / out["gds"]
    out["ft_hz"] = out["gm"] / (2 * math.pi * out["cgg"])
    return out


def at_vgs(table: Table, l: float, vds: float, vsb: float, vgs: float, w: float = 1.0) -> dict[str, float]:
    """The device of width w um at a gate-source voltage (magnitudes for PMOS): id (A), gm, gds, gmbs,
    cgg, cgs, cgd, cdd (per the device of width w), vth, interpolated linearly in VGS, VDS and VSB and
    in log W and log L. Outside the grid is an error."""
    g = table.grid
    n = len(g.vgs) - 1
    x = vgs / g.vgs_step
    if not (-1e-9 <= vgs <= g.vgs_max + 1e-9):
        raise SitlatchError(f"VGS = {vgs:g}: outside the table's grid [0, {g.vgs_max:g}]; no extrapolation")
    k0 = min(max(int(math.floor(x + 1e-9)), 0), n)
    fk = min(max(x - k0, 0.0), 1.0)
    vks = [(k0, 1.0)] if fk < 1e-12 or k0 == n else [(k0, 1.0 - fk), (k0 + 1, fk)]
    arr = table.stacked
    out = np.zeros(len(QUANTITIES))
    for iw, fw in _bracket(g.w, w, "W", log=True):
        scale = w / g.w[iw]
        for il, fl in _bracket(g.l, l, "L", log=True):
            for ia, fa in _bracket(g.vsb, vsb, "VSB"):
                for ib, fb in _bracket(g.vds, vds, "VDS"):
                    weight = fw * fl * fa * fb
                    for k, f in vks:
                        out += (weight * f * scale) * arr[iw, il, ia, ib, k]
    res = dict(zip(QUANTITIES, (float(v) for v in out)))
    # vth is not per width: undo the width scaling (the weights sum to one)
    vth = 0.0
    for iw, fw in _bracket(g.w, w, "W", log=True):
        for il, fl in _bracket(g.l, l, "L", log=True):
            for ia, fa in _bracket(g.vsb, vsb, "VSB"):
                for ib, fb in _bracket(g.vds, vds, "VDS"):
                    for k, f in vks:
                        vth += fw * fl * fa * fb * f * float(table.data["vth"][iw, il, ia, ib, k])
    res["vth"] = vth
    return res


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="sitlatch gmid", description="build the gm/ID tables")
    parser.add_argument("flavours", nargs="*", default=list(FLAVOURS))
    parser.add_argument("--jobs", type=int, default=None)
    parser.add_argument("--kit", default="sky130", help="process kit (sky130 only)")
    args = parser.parse_args(argv)
    try:
        kit.check_kit(args.kit)
        for fl in args.flavours:
            kit.flavour(fl)
        build_all(tuple(args.flavours), jobs=args.jobs)
    except SitlatchError as exc:
        print(f"sitlatch gmid: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
