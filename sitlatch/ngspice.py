"""The one ngspice runner: every simulation of sitlatch goes through run().

A deck is run in batch mode in its worker's own folder, with one thread and the kit's ngspice
settings, and is judged from its log: any error, unconverged step or failed measure raises
SitlatchError naming the deck and the cause. What ngspice prints as `name = value` (a `.meas`
result, a `print`, an `echo`) comes back in Result.measures; the waveforms come back from the raw
file through Result.raw().

How a deck is run (`ngspice -b -o name.log name.sp` in the workdir):
- ngspice refuses `.meas` in batch mode when a raw file is named with `-r` ("No .measure possible
  in batch mode (-b) with -r rawfile set!"), and after a `.control` block it runs the deck's
  analyses a second time. So the runner closes every deck with a control block of its own:
  `run` (only if the deck's own control block runs no analysis), `write name.raw`, `quit`.
  The name.sp left in the workdir is exactly what ran. A deck must not `quit` by itself.
- `.spiceinit` in the workdir: the kit's lines from $PDK_ROOT/sky130A/libs.tech/combined/spinit,
  read at run time, plus `set num_threads=1`; OMP_NUM_THREADS=1 in the environment.
"""

from __future__ import annotations

import math
import os
import re
import shutil
import signal
import subprocess
from collections.abc import Iterable
from dataclasses import dataclass
from pathlib import Path
from typing import Generic, TypeVar

import numpy as np

from sitlatch import SitlatchError, kit

T = TypeVar("T")

# Analyses as a deck line (outside .control) and as a control-block command.
_DOT_ANALYSES = {".op", ".tran", ".ac", ".dc", ".noise", ".tf", ".sens", ".pz", ".disto", ".sp", ".pss"}
_CONTROL_ANALYSES = {a[1:] for a in _DOT_ANALYSES} | {"run"}

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# `name = value`, as .meas, print and echo write it; name is one token (a vector or measure name).
_VALUE_LINE = re.compile(r"^\s*([A-Za-z_][\w.:#@\[\]()]*)\s*=\s*(\S.*?)\s*$")
# value alone, or followed by .meas's `at=`, `targ=`, `trig=`, `from=`, `to=` figures.
_VALUE = re.compile(rf"({_NUMBER})(?:\s+[A-Za-z]\w*=\s*{_NUMBER})*")
_SAME_REL = 1e-5  # one value printed at two precisions (.meas prints 6 digits, print 7)

_MEASURE_FAILED = [
    re.compile(r"Error: measure\s+(\S+)"),  # "Error: measure  t1  when(WHEN) : out of interval"
    re.compile(r"^\s*\.?meas\w*\s+\w+\s+(\S+).*\bfailed\b", re.IGNORECASE),  # ".meas tran t1 ... failed!"
    re.compile(r"^\s*(\S+)\s*=\s*failed\b", re.IGNORECASE),  # "t1 = failed"
]


# Lines that say the run failed, or that ngspice dropped part of the deck and ran on.
_TROUBLE = re.compile(
    r"^\s*(error(?!\w*\s*=)|netlist line no\.|warning\s*:?\s*model issue)|simulation\(s\) aborted"
    r"|simulation interrupted|analysis not run|fatal error|\bignored\b|too many args"
    r"|warning from checkvalid: vector .* is not available",
    re.IGNORECASE,
)
_STOP = re.compile(r"simulation interrupted|fatal error", re.IGNORECASE)


class Named(dict[str, T], Generic[T]):
    """Values by name (case-insensitive, as in ngspice); a missing name raises SitlatchError."""

    def __init__(self, what: str, source: Path, items: Iterable[tuple[str, T]], notes: dict[str, str]):
        super().__init__((k.lower(), v) for k, v in items)
        self.what = what
        self.source = source
        self.notes = {k.lower(): v for k, v in notes.items()}

    def __getitem__(self, name: str) -> T:
        return super().__getitem__(name.lower())

    def get(self, name: str, default: T | None = None) -> T | None:  # type: ignore[override]
        return super().get(name.lower(), default)

    def __contains__(self, name: object) -> bool:
        return isinstance(name, str) and super().__contains__(name.lower())

    def __missing__(self, name: str) -> T:
        why = self.notes.get(name, f"not found; found: {', '.join(sorted(self)) or 'nothing'}")
        raise SitlatchError(f"{self.source}: {self.what} '{name}': {why}")


def header(process: str, temp: float, mismatch: bool = False) -> str:
    """The model library line and the temperature of a corner, to follow a deck's title line."""
    if not math.isfinite(temp) or not -273.15 < temp < 1000:
        raise SitlatchError(f"corner {process}: temperature {temp} degC is not a temperature")
    return f"{kit.lib_line(process, mismatch)}\n.temp {temp:g}\n"


def spiceinit() -> str:
    """The .spiceinit of a run: the kit's settings and one thread."""
    spinit = kit.spinit()
    try:
        text = spinit.read_text()
    except OSError as exc:
        raise SitlatchError(f"{spinit}: the kit's ngspice settings are unreadable ({exc})") from None
    if "ngbehavior" not in text:
        raise SitlatchError(f"{spinit}: no 'set ngbehavior' line; not the kit's ngspice settings")
    return f"{text.rstrip()}\n* sitlatch: one thread per simulation\nset num_threads=1\n"


def complete(deck: str, name: str) -> tuple[str, bool]:
    """The deck closed by the runner's control block, and whether it has analyses."""
    lines = deck.splitlines()
    in_control = dot = ctl = False
    end = len(lines)
    for i, line in enumerate(lines[1:], start=1):  # line 0 is the title
        words = line.split()
        if not words:
            continue
        word = words[0].lower()
        if word == ".control":
            in_control = True
        elif word == ".endc":
            in_control = False
        elif in_control:
            ctl |= word in _CONTROL_ANALYSES
            if word in ("quit", "exit"):
                raise SitlatchError(
                    f"deck {name}: its control block quits (line {i + 1}); leave that to sitlatch.ngspice"
                )
        elif word in _DOT_ANALYSES:
            dot = True
        elif word == ".end":
            end = i
            break
    tail = ["* sitlatch.ngspice: run the analyses unless the deck did, write the raw file, quit", ".control"]
    if dot and not ctl:
        tail.append("run")
    if dot or ctl:
        tail.append(f"write {name}.raw")
    tail += ["quit", ".endc", ".end"]
    return "\n".join(lines[:end] + tail) + "\n", dot or ctl


def check_log(deck: Path, log: str) -> None:
    """Raise on the first sign in an ngspice log that the run failed or dropped part of the deck."""
    # The deck's title comes back as "Circuit: <title>" and may hold any word.
    lines = ["" if line.startswith("Circuit:") else line for line in log.splitlines()]
    for i, line in enumerate(lines):
        if "could not find a valid modelname" in line:
            device = lines[i - 1].split() if i > 0 else []
            size = " ".join(f"{k}={float(v):g}" for k, v in re.findall(r"\b([wl])=\s*(" + _NUMBER + ")", lines[i - 1]))
            what = f" for {device[0]} ({size})" if device else ""
            raise SitlatchError(
                f"{deck}: no model{what}: a size with no model, e.g. an nfet_01v8_lvt under W=0.42 um"
                " (see sitlatch.kit.FLAVOURS for each flavour's smallest W and L)"
            )
    for line in lines:
        if "Timestep too small" in line:
            raise SitlatchError(f"{deck}: the transient did not converge: {line.strip()}")
    for i, line in enumerate(lines):
        if "out of interval" in line or re.search(r"\bfailed\b", line, re.IGNORECASE):
            for pattern in _MEASURE_FAILED:
                m = pattern.search(line)
                if m:
                    before = lines[i - 1].strip() if i > 0 else ""
                    why = f" ({before})" if before.lower().startswith("error") and before != line.strip() else ""
                    raise SitlatchError(f"{deck}: measure '{m[1]}' failed: {line.strip()}{why}")
    for i, line in enumerate(lines):
        if _TROUBLE.search(line):
            said = [line.strip()]
            for nxt in lines[i + 1 : i + 4]:
                if not nxt.strip() or _STOP.search(nxt) or not (said[-1].endswith(":") or nxt[:1].isspace()):
                    break
                said.append(nxt.strip())
            raise SitlatchError(f"{deck}: {' | '.join(said)}")


def parse_values(text: str) -> tuple[dict[str, list[float]], dict[str, str]]:
    """Every `name = value` line of a log: values by name in order, and names whose value is no number."""
    values: dict[str, list[float]] = {}
    unparsed: dict[str, str] = {}
    for line in text.splitlines():
        m = _VALUE_LINE.match(line)
        if not m:
            continue
        name = m[1].lower()
        v = _VALUE.fullmatch(m[2])
        if v:
            values.setdefault(name, []).append(float(v[1]))
        else:
            unparsed[name] = f"printed as '{m[2]}', not a number"
    return values, unparsed


def measures(source: Path, values: dict[str, list[float]], unparsed: dict[str, str]) -> Named[float]:
    """One value per name; a name printed with different values is left to Result.all()."""
    single: dict[str, float] = {}
    notes = dict(unparsed)
    for name, vs in values.items():
        if all(math.isclose(v, vs[0], rel_tol=_SAME_REL, abs_tol=1e-30) for v in vs):
            single[name] = vs[0]
        else:
            notes[name] = f"printed {len(vs)} times with different values; ask Result.all('{name}')"
    return Named("measure", source, single.items(), notes)


def read_raw(path: Path) -> Named[np.ndarray]:
    """Vectors of an ngspice raw file by name; a missing, empty, short or garbled file raises."""
    if not path.is_file() or path.stat().st_size == 0:
        raise SitlatchError(f"{path}: raw file missing or empty")
    from spicelib import RawRead  # a heavy import, needed only here

    try:
        rr = RawRead(path, dialect="ngspice", verbose=False)
        points = int(rr.get_raw_property("No. Points"))
        names = list(rr.get_trace_names())
        waves = {n: np.asarray(rr.get_wave(n)) for n in names}
    except Exception as exc:  # spicelib raises its own and numpy's errors on a garbled file
        raise SitlatchError(f"{path}: raw file unreadable ({type(exc).__name__}: {exc})") from None
    if points < 1 or not names:
        raise SitlatchError(f"{path}: raw file holds no points")
    # A vector shorter than the plot (a scalar made by `let` in the control block) is written
    # padded with zeros and marked dims=N: it is not returned.
    with path.open("rb") as f:
        head = f.read(1 << 20).split(b"Binary:")[0].split(b"Values:")[0].decode("latin-1")
    short = {m[1].lower(): int(m[2]) for m in re.finditer(r"^\s*\d+\s+(\S+)\s+\S+\s+dims=(\d+)", head, re.M)}
    notes = {n: f"length {k} in a plot of {points} points; zero-padded in the raw file, not read"
             for n, k in short.items() if k != points}
    kept = {}
    for n, w in waves.items():
        if n.lower() in notes:
            continue
        if len(w) != points:
            raise SitlatchError(f"{path}: vector '{n}' has {len(w)} of {points} points")
        if not np.all(np.isfinite(w)):
            raise SitlatchError(f"{path}: vector '{n}' holds values that are not finite")
        kept[n] = w
    return Named("vector", path, kept.items(), notes)


@dataclass(frozen=True)
class Result:
    """What one ngspice run left: the measures, the log, the workdir and the raw file."""

    deck: Path  # name.sp as run
    workdir: Path
    log: str
    measures: Named[float]
    values: dict[str, list[float]]  # every printed value of every name, in order

    @property
    def name(self) -> str:
        return self.deck.stem

    def all(self, name: str) -> list[float]:
        """Every value printed for a name, in order (a sweep, a loop)."""
        if name.lower() not in self.values:
            self.measures[name]  # raises with the reason
        return list(self.values[name.lower()])

    def raw(self) -> Named[np.ndarray]:
        return read_raw(self.workdir / f"{self.name}.raw")


_PWL = re.compile(r"\bpwl\s*\(", re.IGNORECASE)


def check_pwl(deck: str, name: str = "deck") -> None:
    """Refuse a pwl() with an odd count of values, which ngspice takes without a word. A B source's
    pwl(time, t0, v0, ...) has its abscissa first."""
    joined = re.sub(r"\n\+", " ", deck)
    for match in _PWL.finditer(joined):
        depth, end = 1, match.end()
        while end < len(joined) and depth:
            depth += {"(": 1, ")": -1}.get(joined[end], 0)
            end += 1
        body = joined[match.end():end - 1]
        values = re.findall(r"'[^']*'|\{[^}]*\}|[^\s,]+", body)
        if values and values[0].lower() == "time":
            values = values[1:]
        if len(values) % 2:
            raise SitlatchError(f"deck {name}: pwl({body.strip()[:60]}) has {len(values)} values, not time-value pairs")


def run(deck: str, workdir: Path, name: str = "run", timeout_s: float = 600) -> Result:
    """Run a deck in workdir as name.sp; raise SitlatchError on any failure."""
    if not re.fullmatch(r"[A-Za-z0-9_][A-Za-z0-9_.-]*", name):
        raise SitlatchError(f"deck name '{name}': letters, digits, '_', '.', '-' only")
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SitlatchError(f"deck {name}: ngspice is not on PATH")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    text, has_analyses = complete(deck, name)
    check_pwl(text, name)
    sp, log_path, raw_path = (workdir / f"{name}.{ext}" for ext in ("sp", "log", "raw"))
    for stale in (log_path, raw_path):
        stale.unlink(missing_ok=True)
    (workdir / ".spiceinit").write_text(spiceinit())
    sp.write_text(text)

    proc = subprocess.Popen(
        [ngspice, "-b", "-o", log_path.name, sp.name],
        cwd=workdir,
        env={**os.environ, "OMP_NUM_THREADS": "1"},
        stdin=subprocess.DEVNULL,
        stdout=subprocess.PIPE,
        stderr=subprocess.STDOUT,
        start_new_session=True,  # its own process group, so a hang is killed whole
    )
    try:
        out, _ = proc.communicate(timeout=timeout_s)
    except subprocess.TimeoutExpired:
        os.killpg(proc.pid, signal.SIGKILL)
        proc.communicate()
        raise SitlatchError(f"{sp}: no result: still running after {timeout_s:g} s (hang guard), killed") from None
    try:
        log = log_path.read_text(errors="replace")
    except OSError:
        raise SitlatchError(f"{sp}: ngspice left no log (exit {proc.returncode})") from None
    said = out.decode(errors="replace")
    check_log(sp, log + "\n" + said)
    if proc.returncode != 0:
        last = [s for s in (log + said).splitlines() if s.strip()]
        raise SitlatchError(f"{sp}: ngspice exit {proc.returncode}: {last[-1].strip() if last else 'no output'}")
    if has_analyses and (not raw_path.is_file() or raw_path.stat().st_size == 0):
        raise SitlatchError(f"{sp}: the deck has analyses but its raw file {raw_path.name} is missing or empty")
    values, unparsed = parse_values(log)
    return Result(sp, workdir, log, measures(sp, values, unparsed), values)
