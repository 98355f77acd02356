"""SKY130 facts in one place: kit paths, model library and corners, device flavours, layers, grid.

Read from the kit's own files under $PDK_ROOT where they exist (layer numbers from the KLayout
layer properties, the kit version from the node information); the design rules that the layout
primitives use are written here with the kit's rule names, since the kit ships them only as
DRC decks.
"""

from __future__ import annotations

import json
import os
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from sitlatch import SitlatchError

KITS = ("sky130",)
VARIANT = "sky130A"
GRID_UM = 0.005  # manufacturing grid

# Model library sections of libs.tech/combined/sky130.lib.spice for each process corner.
PROCESS_SECTIONS = {"tt": "tt", "ss": "ss", "ff": "ff", "sf": "sf", "fs": "fs"}
MISMATCH_SECTIONS = {p: f"{p}_mm" for p in PROCESS_SECTIONS}


@dataclass(frozen=True)
class Flavour:
    """A 1.8 V MOS flavour of sky130_fd_pr and the smallest size that has a model."""

    name: str
    polarity: str  # "n" or "p"
    model: str
    min_w: float
    min_l: float
    implant: str | None  # threshold-adjust layer drawn over the gate, or None

    @property
    def is_p(self) -> bool:
        return self.polarity == "p"


FLAVOURS = {
    "nfet_01v8": Flavour("nfet_01v8", "n", "sky130_fd_pr__nfet_01v8", 0.42, 0.15, None),
    "nfet_01v8_lvt": Flavour("nfet_01v8_lvt", "n", "sky130_fd_pr__nfet_01v8_lvt", 0.42, 0.15, "lvtn"),
    "pfet_01v8": Flavour("pfet_01v8", "p", "sky130_fd_pr__pfet_01v8", 0.42, 0.15, None),
    "pfet_01v8_lvt": Flavour("pfet_01v8_lvt", "p", "sky130_fd_pr__pfet_01v8_lvt", 0.42, 0.35, "lvtn"),
    "pfet_01v8_hvt": Flavour("pfet_01v8_hvt", "p", "sky130_fd_pr__pfet_01v8_hvt", 0.42, 0.15, "hvtp"),
}


# Drain and source geometry of the kit's xschem MOS symbols (their template), by attribute: diffusions
# 0.29 um long, shared between fingers. nrd and nrs set the series resistance of each diffusion, which
# moves the current of a short device by a few percent, so every deck that stands for a drawn device
# writes them.
DIFFUSION = (
    ("ad", "'int((nf+1)/2) * W/nf * 0.29'"),
    ("pd", "'2*int((nf+1)/2) * (W/nf + 0.29)'"),
    ("as", "'int((nf+2)/2) * W/nf * 0.29'"),
    ("ps", "'2*int((nf+2)/2) * (W/nf + 0.29)'"),
    ("nrd", "'0.29 / W'"),
    ("nrs", "'0.29 / W'"),
)
STRESS = (("sa", "0"), ("sb", "0"), ("sd", "0"))
# the order of the symbols' format attribute
_LINE_ORDER = ("ad", "as", "pd", "ps", "nrd", "nrs", "sa", "sb", "sd")


def mos_geometry(mult: int = 1) -> str:
    """What follows nf on a MOS instance line as xschem netlists the kit's symbol."""
    values = dict(DIFFUSION + STRESS)
    return " ".join(f"{k}={values[k]}" for k in _LINE_ORDER) + f" mult={mult} m={mult}"


def mos_line(name: str, d: str, g: str, s: str, b: str, flavour_name: str, w: float, l: float, nf: int = 1,
             mult: int = 1) -> str:
    """One MOS instance line exactly as xschem writes the kit's symbol (W the total width, um); the
    schematic name M1 becomes the instance XM1."""
    model = flavour(flavour_name).model
    return f"X{name} {d} {g} {s} {b} {model} L={l:g} W={w:g} nf={nf} {mos_geometry(mult)}"


def mos_attributes() -> str:
    """The same geometry as attribute lines of a schematic instance, as the symbol's template sets them."""
    lines = [f'{k}="{v}"' for k, v in DIFFUSION[:4]]
    lines.append(" ".join(f'{k}="{v}"' for k, v in DIFFUSION[4:]))
    lines.append(" ".join(f"{k}={v}" for k, v in STRESS))
    return "\n".join(lines)


def check_kit(name: str) -> str:
    """Return the kit name if this tool serves it; otherwise fail naming it."""
    if name not in KITS:
        raise SitlatchError(f"kit '{name}': unknown kit; sitlatch serves {', '.join(KITS)} only")
    return name


def flavour(name: str) -> Flavour:
    try:
        return FLAVOURS[name]
    except KeyError:
        raise SitlatchError(f"device flavour '{name}': not a 1.8 V MOS flavour of {VARIANT}") from None


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SitlatchError("PDK_ROOT is not set: the kit's files cannot be found")
    path = Path(root) / VARIANT
    if not path.is_dir():
        raise SitlatchError(f"{path}: no {VARIANT} under PDK_ROOT")
    return path


def model_lib() -> Path:
    """The combined model library, several times faster to load in ngspice than libs.tech/ngspice's."""
    lib = pdk_root() / "libs.tech" / "combined" / "sky130.lib.spice"
    if not lib.is_file():
        raise SitlatchError(f"{lib}: model library missing")
    return lib


def lib_line(process: str, mismatch: bool = False) -> str:
    sections = MISMATCH_SECTIONS if mismatch else PROCESS_SECTIONS
    if process not in sections:
        raise SitlatchError(f"process corner '{process}': not one of {', '.join(sections)}")
    return f".lib {model_lib()} {sections[process]}"


def xschem_rc() -> Path:
    rc = pdk_root() / "libs.tech" / "xschem" / "xschemrc"
    if not rc.is_file():
        raise SitlatchError(f"{rc}: the kit's xschemrc is missing")
    return rc


@lru_cache(maxsize=1)
def kit_version() -> str:
    """The sky130_fd_pr commit of this kit install, from the kit's node information."""
    info = pdk_root() / ".config" / "nodeinfo.json"
    try:
        data = json.loads(info.read_text())
        return f"{VARIANT}/sky130_fd_pr@{data['primitive']['sky130_fd_pr']}"
    except (OSError, ValueError, KeyError) as exc:
        raise SitlatchError(f"{info}: kit version unreadable ({exc})") from None


_LYP_NAME = re.compile(r"<name>\s*([A-Za-z0-9_]+)\.([A-Za-z0-9_]+)\s*-\s*(\d+)/(\d+)\s*</name>")


@lru_cache(maxsize=1)
def layers() -> dict[str, tuple[int, int]]:
    """Layer 'name.purpose' -> (layer, datatype), from the kit's KLayout layer properties."""
    lyp = pdk_root() / "libs.tech" / "klayout" / "tech" / f"{VARIANT}.lyp"
    try:
        text = lyp.read_text()
    except OSError as exc:
        raise SitlatchError(f"{lyp}: layer properties unreadable ({exc})") from None
    found = {f"{m[1]}.{m[2]}": (int(m[3]), int(m[4])) for m in _LYP_NAME.finditer(text)}
    if "diff.drawing" not in found or "met1.drawing" not in found:
        raise SitlatchError(f"{lyp}: no diff or met1 layer found; not a sky130 layer file")
    return found


def layer(name: str) -> tuple[int, int]:
    """(layer, datatype) of 'name.purpose', e.g. layer('met1.pin') == (68, 16)."""
    table = layers()
    if name not in table:
        raise SitlatchError(f"layer '{name}': not in the kit's layer properties")
    return table[name]


def snap(value_um: float) -> float:
    """Round to the manufacturing grid, a half step away from zero."""
    steps = abs(value_um) / GRID_UM
    n = int(steps + 0.5 + 1e-9)
    return round((n if value_um >= 0 else -n) * GRID_UM, 6)


def spinit() -> Path:
    """The kit's ngspice initialisation (settings a .spiceinit must hold)."""
    path = pdk_root() / "libs.tech" / "combined" / "spinit"
    if not path.is_file():
        raise SitlatchError(f"{path}: the kit's ngspice spinit is missing")
    return path


# Periphery design rules used by the layout primitives (um), by the kit's rule names
# (SkyWater SKY130 periphery rules). Only what the primitives draw against stands here.
RULES: dict[str, float] = {
    "diff.width": 0.15,
    "diff.space": 0.27,
    "poly.width": 0.15,
    "poly.space": 0.21,
    "poly.ext_diff": 0.13,  # poly.8: poly end cap past diffusion
    "diff.ext_poly": 0.25,  # poly.7: diffusion past poly
    "poly.diff_space": 0.075,  # poly.4
    "licon.size": 0.17,
    "licon.space": 0.17,
    "licon.diff_enc": 0.04,  # licon.5a
    "licon.diff_enc_one": 0.06,  # licon.5c
    "licon.poly_space": 0.055,  # licon.11: diffusion contact to gate
    "licon.poly_enc": 0.05,  # licon.8
    "licon.poly_enc_one": 0.08,  # licon.8a
    "licon.npc_enc": 0.1,  # licon.15
    "li.width": 0.17,
    "li.space": 0.17,
    "li.licon_enc_one": 0.08,  # li.5: on two adjacent edges
    "mcon.size": 0.17,
    "mcon.space": 0.19,
    "met1.width": 0.14,
    "met1.space": 0.14,
    "met1.mcon_enc": 0.03,  # ct.4 / m1.4
    "met1.mcon_enc_one": 0.06,  # m1.5
    "met1.area": 0.083,  # m1.6
    "via.size": 0.15,
    "via.space": 0.17,
    "met1.via_enc": 0.055,  # via.4a
    "met1.via_enc_one": 0.085,  # via.5a
    "met2.width": 0.14,
    "met2.space": 0.14,
    "met2.via_enc": 0.055,  # m2.4
    "met2.via_enc_one": 0.085,  # m2.5
    "met2.area": 0.0676,  # m2.6
    "implant.diff_enc": 0.125,  # nsd.5a / psd.5a
    "nwell.pdiff_enc": 0.18,  # nwell.5a / diff.8
    "nwell.ndiff_space": 0.34,  # diff.9
    "nwell.width": 0.84,
    "nwell.space": 1.27,
    "lvtn.gate_enc": 0.18,
    "lvtn.space": 0.38,
    "lvtn.width": 0.38,  # lvtn.1a
    "hvtp.gate_enc": 0.18,
    "hvtp.width": 0.38,  # hvtp.1
    "tap.area": 0.07011,  # nsd.10b / psd.10b (Magic)
    "licon.tap_enc_one": 0.12,  # licon.7: tap past licon in one direction
    "licon.poly_diff_space": 0.19,  # licon.14: poly contact to diffusion
    "licon.psdm_space": 0.11,  # licon.9: poly contact to psdm
    "npc.width": 0.27,  # npc.1
    "li.area": 0.0561,  # li.6
    "implant.width": 0.38,  # nsd.2 / psd.2
    "implant.space": 0.38,  # nsd.1 / psd.1
    "nwell.tap_enc": 0.18,  # diff/tap.10
    "nwell.ptap_space": 0.13,  # diff/tap.11
    "via2.size": 0.2,
    "via2.space": 0.2,
    "met2.via2_enc": 0.04,  # via2.4
    "met2.via2_enc_one": 0.085,  # via2.5
    "met3.via2_enc": 0.065,  # m3.4
    "met3.width": 0.3,
    "met3.space": 0.3,
    "met3.area": 0.24,  # m3.6
    "via3.size": 0.2,  # via3.1
    "via3.space": 0.2,  # via3.2
    "met3.via3_enc": 0.06,  # via3.4
    "met3.via3_enc_one": 0.09,  # via3.5
    "met4.via3_enc": 0.065,  # m4.3
    "met4.width": 0.3,  # m4.1
    "met4.space": 0.3,  # m4.2
    "met4.area": 0.24,  # m4.4a
}


def rule(name: str) -> float:
    try:
        return RULES[name]
    except KeyError:
        raise SitlatchError(f"design rule '{name}': not in sitlatch.kit.RULES") from None
