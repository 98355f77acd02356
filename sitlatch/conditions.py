from __future__ import annotations

import dataclasses
import functools
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path
from typing import Any

from sitlatch import SitlatchError

ROOT = Path(__file__).resolve().parent.parent
TOLERANCE = 1e-9


@dataclass(frozen=True)
class Bench:
    vdd: float
    vcm: float
    vcms: tuple[float, ...]


@dataclass(frozen=True)
class Delay(Bench):
    overdrive_v: float
    tstep_s: float


@dataclass(frozen=True)
class Energy(Bench):
    overdrive_v: float
    decisions: int


@dataclass(frozen=True)
class Standby(Bench):
    overdrive_v: float
    decisions: int
    tstep_s: float


@dataclass(frozen=True)
class Kickback(Bench):
    overdrive_v: float
    source_ohm: float
    cycles: int


@dataclass(frozen=True)
class Lowvdd(Bench):
    overdrive_v: float
    decisions: int


@dataclass(frozen=True)
class Offset(Bench):
    bisect_v: float
    bisect_cycles: int
    ramp_v: float
    step_v: float
    slides: int

    @property
    def ramp_decisions(self) -> int:
        return round(2 * self.ramp_v / self.step_v) + 1


@dataclass(frozen=True)
class Noise(Bench):
    pass1_levels: int
    pass1_each: int
    pass2_levels: int
    pass2_each: int

    @property
    def decisions(self) -> int:
        return self.pass1_levels * self.pass1_each + self.pass2_levels * self.pass2_each


@dataclass(frozen=True)
class Budget:
    decisions: int


@dataclass(frozen=True)
class Conditions:
    path: Path
    vdd: float
    vcm: float
    period_s: float
    load_f: float
    delay: Delay
    energy: Energy
    standby: Standby
    kickback: Kickback
    lowvdd: Lowvdd
    offset: Offset
    noise: Noise
    budget: Budget

    @property
    def period_ns(self) -> float:
        return round(self.period_s * 1e9, 9)

    @property
    def half_ns(self) -> float:
        return self.period_ns / 2

    @property
    def f_clk(self) -> float:
        return 1 / self.period_s

    def benches(self) -> dict[str, Bench]:
        return {f.name: getattr(self, f.name) for f in dataclasses.fields(self)
                if isinstance(getattr(self, f.name), Bench)}


TOP = ("vdd", "vcm", "period_s", "load_f")
TABLES = {"delay": Delay, "energy": Energy, "standby": Standby, "kickback": Kickback, "lowvdd": Lowvdd,
          "offset": Offset, "noise": Noise, "budget": Budget}


def table_path(block: str) -> Path:
    return ROOT / "designs" / block / "conditions.toml"


def limits_path(block: str) -> Path:
    return ROOT / "signoff" / f"{block}.limits.toml"


def load(block: str = "dtdc", path: Path | None = None) -> Conditions:
    """The block's conditions table; any missing, unknown or garbled entry raises, naming the file and key."""
    path = table_path(block) if path is None else Path(path)
    try:
        stat = path.stat()
    except OSError:
        raise SitlatchError(f"{path}: conditions table missing") from None
    return _read(path, stat.st_mtime_ns, stat.st_size)


def for_run(block: str = "dtdc") -> Conditions:
    """The block's table, checked against its locked limits."""
    cond = load(block)
    check_against_limits(cond, limits_path(block))
    return cond


@functools.lru_cache(maxsize=32)
def _read(path: Path, mtime_ns: int, size: int) -> Conditions:
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as exc:
        raise SitlatchError(f"{path}: conditions table unreadable ({exc})") from None
    _known(path, "", data, TOP + tuple(TABLES))

    top = {key: _number(path, key, _get(path, "", data, key)) for key in TOP}
    if not 0 < top["vcm"] < top["vdd"]:
        raise SitlatchError(f"{path}: vcm: {top['vcm']:g} V is not between the rails (vdd {top['vdd']:g} V)")
    tables = {name: _table(path, name, kind, _get(path, "", data, name), top) for name, kind in TABLES.items()}

    offset = tables["offset"]
    if offset.step_v >= offset.ramp_v:
        raise SitlatchError(f"{path}: offset.step_v: {offset.step_v:g} V is not below offset.ramp_v {offset.ramp_v:g} V")
    if abs(2 * offset.ramp_v / offset.step_v + 1 - offset.ramp_decisions) > 1e-6:
        raise SitlatchError(f"{path}: offset.ramp_v: {offset.ramp_v:g} V is not a whole count of half steps "
                            f"of {offset.step_v:g} V")
    return Conditions(path, top["vdd"], top["vcm"], top["period_s"], top["load_f"], **tables)


def _table(path: Path, name: str, kind: type, data: Any, top: dict[str, float]) -> Any:
    if not isinstance(data, dict):
        raise SitlatchError(f"{path}: {name}: not a table")
    fields = {f.name: f.type for f in dataclasses.fields(kind)}
    _known(path, name, data, tuple(fields))
    values: dict[str, Any] = {}
    for key, kind_name in fields.items():
        where = f"{name}.{key}"
        if key in ("vdd", "vcm") and key not in data:
            values[key] = top[key]
        elif kind_name == "int":
            values[key] = _count(path, where, _get(path, name, data, key))
        elif kind_name == "float":
            values[key] = _number(path, where, _get(path, name, data, key))
        else:
            values[key] = _levels(path, where, _get(path, name, data, key))
    if "vdd" in values:
        for key, level in [("vcm", values["vcm"])] + [("vcms", v) for v in values["vcms"]]:
            if not 0 < level < values["vdd"]:
                raise SitlatchError(f"{path}: {name}.{key}: {level:g} V is not between the rails "
                                    f"(vdd {values['vdd']:g} V)")
    return kind(**values)


def _known(path: Path, name: str, data: dict[str, Any], keys: tuple[str, ...]) -> None:
    unknown = [key for key in data if key not in keys]
    if unknown:
        where = f"{name}.{unknown[0]}" if name else unknown[0]
        raise SitlatchError(f"{path}: {where}: unknown key (known: {', '.join(keys)})")


def _get(path: Path, name: str, data: dict[str, Any], key: str) -> Any:
    if key not in data:
        raise SitlatchError(f"{path}: {f'{name}.{key}' if name else key}: missing")
    return data[key]


def _number(path: Path, key: str, value: Any) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SitlatchError(f"{path}: {key}: {value!r} is not a number")
    if not math.isfinite(value) or value <= 0:
        raise SitlatchError(f"{path}: {key}: {value!r} is not a positive finite number")
    return float(value)


def _count(path: Path, key: str, value: Any) -> int:
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise SitlatchError(f"{path}: {key}: {value!r} is not a whole count of one or more")
    return value


def _levels(path: Path, key: str, value: Any) -> tuple[float, ...]:
    if not isinstance(value, list) or not value:
        raise SitlatchError(f"{path}: {key}: {value!r} is not a list of one or more numbers")
    levels = tuple(_number(path, key, v) for v in value)
    if len(set(levels)) != len(levels):
        raise SitlatchError(f"{path}: {key}: {value!r} names a level twice")
    return levels


def _same(a: float, b: float) -> bool:
    return abs(a - b) <= TOLERANCE


def check_against_limits(cond: Conditions, limits: Path) -> None:
    """Fail where the table and the locked limits disagree: the supply of each corner, and the supply
    and common modes of each row whose bench the table holds."""
    try:
        data = tomllib.loads(Path(limits).read_text())
        corners = data["corner"]
        rows = data.get("spec", [])
        supplies = {str(c["name"]): c["vdd"] for c in corners}
        specs = [(str(r["name"]), str(r["figure"]), dict(r.get("at", {}))) for r in rows]
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as exc:
        raise SitlatchError(f"{limits}: limits unreadable ({exc})") from None
    if not supplies:
        raise SitlatchError(f"{limits}: no corners")

    for name, vdd in supplies.items():
        if isinstance(vdd, bool) or not isinstance(vdd, (int, float)) or not _same(vdd, cond.vdd):
            raise SitlatchError(f"{cond.path}: vdd {cond.vdd:g} V, but corner {name} of {limits} is at {vdd!r} V")

    benches = cond.benches()
    for name, figure, at in specs:
        bench = benches.get(figure.split(".")[0])
        if bench is None:
            continue
        where = f"{cond.path}: {figure.split('.')[0]}"
        supply = at.get("vdd", cond.vdd)
        if isinstance(supply, bool) or not isinstance(supply, (int, float)) or not _same(supply, bench.vdd):
            raise SitlatchError(f"{where}.vdd: {bench.vdd:g} V, but row {name} of {limits} is at {supply!r} V")
        if "vcm" not in at:
            continue
        wanted = at["vcm"] if isinstance(at["vcm"], list) else [at["vcm"]]
        if any(isinstance(v, bool) or not isinstance(v, (int, float)) for v in wanted):
            raise SitlatchError(f"{limits}: row {name}: vcm {at['vcm']!r} is not a list of numbers")
        have, want = sorted(bench.vcms), sorted(float(v) for v in wanted)
        if len(have) != len(want) or not all(_same(a, b) for a, b in zip(have, want)):
            raise SitlatchError(f"{where}.vcms: {', '.join(f'{v:g}' for v in have)} V, but row {name} of "
                                f"{limits} is at vcm {', '.join(f'{v:g}' for v in want)} V")
