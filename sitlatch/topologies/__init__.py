from __future__ import annotations

import dataclasses
from dataclasses import dataclass
from typing import Any, Callable

from sitlatch import SitlatchError
from sitlatch.design import Design

SUPPLIES = ("vdd", "vss")
MODULES = ("dtdc",)


@dataclass(frozen=True)
class Part:
    """A device of a topology; its bulk is on its own rail."""

    name: str
    flavour: str
    d: str
    g: str
    s: str
    role: str


@dataclass(frozen=True)
class Variable:
    name: str
    devices: tuple[str, ...]
    field: str  # "w" or "l"
    lo: float
    hi: float


@dataclass(frozen=True)
class Figure:
    """A row the equations predict. A figure with a limit is the sizer's own constraint, which no row of
    the specification holds, read at its own common modes and held to its limit with no margin."""

    kind: str
    row: str
    value: Callable[[Any, Any], float]  # (the devices at a condition, a mismatch model) -> the row's figure
    limit: float | None = None
    vcms: tuple[float, ...] = ()


@dataclass(frozen=True)
class Equations:
    condition: Callable[..., Any]  # (process, temp, vdd=, vcm=, wiring=) -> a condition
    devices: Callable[..., Any]  # (design, condition, tables) -> the devices at that condition
    figures: tuple[Figure, ...]
    objective: str  # the kind the search lowers


@dataclass(frozen=True)
class Topology:
    """A block's circuit: its devices and how the sizer and the layout treat each.

    Placement rows run from the block's left edge to its axis: "A:B" is a mirror pair (A on the left),
    "X/2" a device split in two halves, one each side of the axis, and "A|B" (a row's last entry only) an
    input pair drawn as one common-centroid ABBA row across the axis, a dummy at each end, in a tap ring.
    Rows "n_low" and "p_low", when given, form a second tier drawn upside down under the first, the two
    NMOS rows sharing the p-tap strip between them."""

    name: str
    title: str
    origin: str
    ports: tuple[str, ...]
    devices: tuple[Part, ...]
    groups: dict[str, tuple[str, ...]]
    fixed: dict[str, tuple[float, float]]  # (w, l) of the devices no variable sizes, um
    variables: tuple[Variable, ...]
    lengths: dict[str, float]  # L of a device whose width is a variable and whose length is not, um
    split: tuple[str, ...]  # devices the layout splits across the axis
    rows: dict[str, tuple[str, ...]]  # "n" and "p", and "n_low" and "p_low" for a lower tier: entries, edge to axis
    equations: Equations | None = None

    def __post_init__(self) -> None:
        names = [p.name for p in self.devices]
        if not names:
            raise SitlatchError(f"topology {self.name}: no devices")
        twice = sorted({n for n in names if names.count(n) > 1})
        if twice:
            raise SitlatchError(f"topology {self.name}: {', '.join(twice)} named twice")
        named = [n for members in self.groups.values() for n in members]
        named += list(self.fixed) + [n for v in self.variables for n in v.devices] + list(self.lengths)
        named += list(self.split)
        strangers = sorted(set(named) - set(names))
        if strangers:
            raise SitlatchError(f"topology {self.name}: {', '.join(strangers)} not among its devices")
        for v in self.variables:
            if v.field not in ("w", "l") or not 0 < v.lo <= v.hi:
                raise SitlatchError(f"topology {self.name}: variable {v.name} sets {v.field!r} "
                                    f"between {v.lo} and {v.hi}")
        wide = set(self.fixed) | {n for v in self.variables if v.field == "w" for n in v.devices}
        unsized = [n for n in names if n not in wide]
        if unsized:
            raise SitlatchError(f"topology {self.name}: no width for {', '.join(unsized)}")
        if set(self.rows) not in ({"n", "p"}, {"n", "p", "n_low", "p_low"}):
            raise SitlatchError(f"topology {self.name}: placement rows {sorted(self.rows)}, not n and p "
                                f"(and n_low and p_low)")

    @property
    def names(self) -> tuple[str, ...]:
        return tuple(p.name for p in self.devices)

    @property
    def nets(self) -> tuple[str, ...]:
        """Every net of the devices but the supplies, sorted."""
        return tuple(sorted({n for p in self.devices for n in (p.d, p.g, p.s)} - set(SUPPLIES)))

    def without(self, groups: tuple[str, ...], **changes: Any) -> Topology:
        """The topology less the devices of some of its groups, and everything that names them."""
        gone = {n for g in groups for n in self.groups[g]}
        return dataclasses.replace(
            self,
            devices=tuple(p for p in self.devices if p.name not in gone),
            groups={k: v for k, v in self.groups.items() if k not in groups},
            fixed={k: v for k, v in self.fixed.items() if k not in gone},
            variables=tuple(v for v in self.variables if not gone & set(v.devices)),
            lengths={k: v for k, v in self.lengths.items() if k not in gone},
            split=tuple(n for n in self.split if n not in gone),
            **changes,
        )


def _modules() -> list[Any]:
    import importlib

    return [importlib.import_module(f"sitlatch.topologies.{name}") for name in MODULES]


def blocks() -> dict[str, Topology]:
    """The topology of each block, the one the sizer and the command line take."""
    return {m.TOPOLOGY.name: m.TOPOLOGY for m in _modules()}


def known() -> tuple[Topology, ...]:
    return tuple(t for m in _modules() for t in m.TOPOLOGIES)


def of(design: Design) -> Topology:
    """The design's own topology, or else the smallest known one of its block that has all its devices."""
    if design.topology is not None:
        return design.topology
    names = {d.name for d in design.devices}
    fits = [t for t in known() if t.name == design.name and names <= set(t.names)]
    if not fits:
        raise SitlatchError(f"{design.path}: no topology of block '{design.name}' has all of its devices")
    return min(fits, key=lambda t: len(t.devices))
