"""Benchmark of the gm/ID sweep (not a timed test): one table's grid swept as one batched deck (every
W and L an instance under shared sources, one model load) against the same grid run as one deck per
(W, L), side by side in one run. Prints the CPU seconds of each way (the ngspice children's user +
system time, as the operating system counts it), their ratio, the wall times and the largest
difference between the two ways' values, and writes the same lines to build/gmid_bench.txt.

    python -m sitlatch.gmid_bench [FLAVOUR] [--process tt] [--temp 27] [--jobs N]
"""

from __future__ import annotations

import argparse
import concurrent.futures
import datetime
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from sitlatch import SitlatchError, gmid


def _children_cpu_s() -> float:
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    return ru.ru_utime + ru.ru_stime


def _commit() -> str:
    try:
        return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=gmid.ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def largest_difference(a: dict[str, np.ndarray], b: dict[str, np.ndarray]) -> tuple[str, float]:
    """The quantity and size of the largest relative difference between two sweeps of one grid,
    relative to each quantity's largest magnitude (so that values near zero do not dominate)."""
    worst = ("", -1.0)
    for q in gmid.QUANTITIES:
        if a[q].shape != b[q].shape:
            raise SitlatchError(f"{q}: shapes {a[q].shape} and {b[q].shape} differ")
        scale = float(np.max(np.abs(a[q])))
        if scale == 0:
            raise SitlatchError(f"{q}: all zero in the batched sweep")
        d = float(np.max(np.abs(a[q] - b[q]))) / scale
        if d > worst[1]:
            worst = (q, d)
    return worst


def run(flavour: str, process: str, temp: float, jobs: int, work: Path) -> list[str]:
    grid = gmid.GRID.for_flavour(flavour)
    pairs = [(w, l) for w in grid.w for l in grid.l]

    cpu0, t0 = _children_cpu_s(), time.monotonic()
    batched = gmid.sweep(flavour, process, temp, grid, work / "batched")
    cpu_b, wall_b = _children_cpu_s() - cpu0, time.monotonic() - t0

    def one(pair: tuple[float, float]) -> dict[str, np.ndarray]:
        w, l = pair
        g = gmid.Grid((w,), (l,), grid.vds, grid.vsb, grid.vgs_step, grid.vgs_max)
        return gmid.sweep(flavour, process, temp, g, work / f"single_w{w:g}_l{l:g}")

    cpu0, t0 = _children_cpu_s(), time.monotonic()
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        singles = list(pool.map(one, pairs))
    cpu_s, wall_s = _children_cpu_s() - cpu0, time.monotonic() - t0

    stacked = {q: np.empty_like(batched[q]) for q in gmid.QUANTITIES}
    nl = len(grid.l)
    for i, arrays in enumerate(singles):
        for q in gmid.QUANTITIES:
            stacked[q][i // nl, i % nl] = arrays[q][0, 0]
    q, d = largest_difference(batched, stacked)

    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return [
        f"gm/ID sweep benchmark: {flavour} {process} {temp:g} C, grid {len(grid.w)} W x {len(grid.l)} L x "
        f"{len(grid.vsb)} VSB x {len(grid.vds)} VDS x {len(grid.vgs)} VGS",
        f"run: commit {_commit()}, {when}, python -m sitlatch.gmid_bench, {jobs} worker(s) for the per-(W, L) decks",
        f"batched, 1 deck:          {cpu_b:8.1f} core-s  {wall_b:7.1f} s wall",
        f"one deck per (W, L), {len(pairs):3d}: {cpu_s:8.1f} core-s  {wall_s:7.1f} s wall",
        f"ratio of core-s, per-(W, L) over batched: {cpu_s / cpu_b:.1f}",
        f"largest difference between the two ways: {d:.2e} of the largest |{q}|",
    ]


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m sitlatch.gmid_bench", description=__doc__.split("\n\n")[0])
    parser.add_argument("flavour", nargs="?", default="nfet_01v8")
    parser.add_argument("--process", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args(argv)
    work = gmid.ROOT / "build" / "gmid_bench"
    try:
        lines = run(args.flavour, args.process, args.temp, args.jobs, work)
    except SitlatchError as exc:
        print(f"gmid_bench: {exc}", file=sys.stderr)
        return 1
    text = "\n".join(lines) + "\n"
    print(text, end="")
    (gmid.ROOT / "build" / "gmid_bench.txt").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
