from __future__ import annotations

import dataclasses
import tomllib
from dataclasses import dataclass, field
from pathlib import Path
from typing import TYPE_CHECKING

from sitlatch import SitlatchError
from sitlatch import kit

if TYPE_CHECKING:
    from sitlatch.topologies import Topology


@dataclass(frozen=True)
class Device:
    name: str  # schematic name, e.g. "M1" (SPICE instance "XM1")
    flavour: str  # kit flavour, e.g. "nfet_01v8_lvt"
    d: str
    g: str
    s: str
    b: str
    w: float  # total width, um
    l: float  # length, um
    nf: int  # fingers; each finger is w/nf wide
    role: str = ""

    @property
    def model(self) -> str:
        return kit.flavour(self.flavour).model

    @property
    def is_p(self) -> bool:
        return kit.flavour(self.flavour).is_p

    @property
    def finger_w(self) -> float:
        return self.w / self.nf

    def nets(self) -> tuple[str, str, str, str]:
        return (self.d, self.g, self.s, self.b)

    def spice(self) -> str:
        """One instance line as xschem netlists the kit's symbol (W is the total width)."""
        return kit.mos_line(self.name, self.d, self.g, self.s, self.b, self.flavour, self.w, self.l, self.nf)


@dataclass(frozen=True)
class Design:
    name: str
    ports: tuple[str, ...]
    devices: tuple[Device, ...]
    origin: str
    path: Path
    topology: Topology | None = field(default=None, compare=False, repr=False)  # set by the sizer, else looked up

    def device(self, name: str) -> Device:
        for dev in self.devices:
            if dev.name == name:
                return dev
        raise SitlatchError(f"{self.path}: no device {name}")

    def nets(self) -> list[str]:
        seen: dict[str, None] = {p: None for p in self.ports}
        for dev in self.devices:
            for net in dev.nets():
                seen.setdefault(net, None)
        return list(seen)

    def subckt(self) -> str:
        """The block as a SPICE subcircuit (the tool's own device list)."""
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        lines += [dev.spice() for dev in self.devices]
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"


def load(path: str | Path) -> Design:
    """Read and check a design.toml; any fault ends with one line naming the file and the cause."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SitlatchError(f"{path}: design file missing") from None
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise SitlatchError(f"{path}: not a readable design file ({exc})") from None
    try:
        block = data["block"]
        name = str(block["name"])
        ports = tuple(str(p) for p in block["ports"])
        origin = str(block.get("origin", ""))
        raw_devices = data["device"]
    except (KeyError, TypeError) as exc:
        raise SitlatchError(f"{path}: missing {exc} in [block] or [[device]]") from None
    devices = []
    seen = set()
    for i, raw in enumerate(raw_devices):
        try:
            dev = Device(
                name=str(raw["name"]), flavour=str(raw["flavour"]),
                d=str(raw["d"]), g=str(raw["g"]), s=str(raw["s"]), b=str(raw["b"]),
                w=float(raw["w"]), l=float(raw["l"]), nf=int(raw["nf"]), role=str(raw.get("role", "")),
            )
        except (KeyError, TypeError, ValueError) as exc:
            raise SitlatchError(f"{path}: device {i + 1}: missing or bad {exc}") from None
        _check_device(path, dev)
        if dev.name in seen:
            raise SitlatchError(f"{path}: device {dev.name} appears twice")
        seen.add(dev.name)
        devices.append(dev)
    if not devices:
        raise SitlatchError(f"{path}: no devices")
    devices = _apply_overrides(path, devices, data.get("override", {}))
    design = Design(name, ports, tuple(devices), origin, path)
    _check_connectivity(design)
    return design


def _apply_overrides(path: Path, devices: list[Device], over: object) -> list[Device]:
    """[override] DEVICE = { w = ..., l = ..., reason = "..." }: a size set by hand over the sizer's,
    with its reason; the fingers stay as the sizer chose them."""
    if not isinstance(over, dict):
        raise SitlatchError(f"{path}: [override] is not a table")
    by_name = {d.name: i for i, d in enumerate(devices)}
    out = list(devices)
    for name, entry in over.items():
        if name not in by_name:
            raise SitlatchError(f"{path}: [override] names {name}, which has no [[device]]")
        if not isinstance(entry, dict) or not str(entry.get("reason", "")).strip():
            raise SitlatchError(f"{path}: [override] {name} has no reason")
        sizes = {k: v for k, v in entry.items() if k != "reason"}
        if not sizes or not set(sizes) <= {"w", "l"}:
            raise SitlatchError(f"{path}: [override] {name} may set w and l only, and sets {sorted(sizes) or 'nothing'}")
        try:
            dev = dataclasses.replace(out[by_name[name]], **{k: float(v) for k, v in sizes.items()})
        except (TypeError, ValueError) as exc:
            raise SitlatchError(f"{path}: [override] {name}: {exc}") from None
        _check_device(path, dev)
        out[by_name[name]] = dev
    return out


def _check_device(path: Path, dev: Device) -> None:
    fl = kit.flavour(dev.flavour)
    if dev.nf < 1:
        raise SitlatchError(f"{path}: {dev.name}: nf must be at least 1")
    if dev.finger_w < fl.min_w - 1e-9:
        raise SitlatchError(f"{path}: {dev.name}: finger width {dev.finger_w:g} um under "
                            f"{fl.name}'s minimum {fl.min_w:g} um")
    if dev.l < fl.min_l - 1e-9:
        raise SitlatchError(f"{path}: {dev.name}: L {dev.l:g} um under {fl.name}'s minimum {fl.min_l:g} um")
    for what, value in (("finger width", dev.finger_w), ("L", dev.l)):
        if abs(kit.snap(value) - value) > 1e-9:
            raise SitlatchError(f"{path}: {dev.name}: {what} {value:g} um is off the {kit.GRID_UM} um grid")


def _check_connectivity(design: Design) -> None:
    """Every port is used, and every inner net joins at least two terminals."""
    count: dict[str, int] = {}
    for dev in design.devices:
        for net in dev.nets():
            count[net] = count.get(net, 0) + 1
    for port in design.ports:
        if port not in count:
            raise SitlatchError(f"{design.path}: port {port} is connected to nothing")
    for net, n in count.items():
        if net not in design.ports and n < 2:
            raise SitlatchError(f"{design.path}: net {net} reaches only one terminal")
