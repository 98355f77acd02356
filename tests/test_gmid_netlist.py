from __future__ import annotations

import re
from pathlib import Path

import pytest

from sitlatch import SitlatchError, gmid, kit, ngspice, xschem
from sitlatch.design import Design, Device

# every device at its flavour's least L and at 1 um (pfet_01v8_lvt starts at 0.35 um), W 2 um, at two biases
W_UM = 2.0
BIASES = ((0.9, 0.9, 0.0), (0.6, 0.3, 0.3))  # VGS, VDS, VSB (magnitudes)
QUANTITIES = ("id", "gm", "gds")
TOLERANCE = 0.005


def lengths(flavour: str) -> tuple[float, float]:
    return (gmid.GRID.for_flavour(flavour).l[0], 1.0)


def sheet(flavour: str) -> Design:
    """One device a (L, bias), each on nets of its own, as a block for the schematic writer."""
    devices = []
    for i, l in enumerate(lengths(flavour)):
        for j in range(len(BIASES)):
            k = f"{i}{j}"
            devices.append(Device(f"M{k}", flavour, f"d{k}", f"g{k}", "s", f"b{k}", W_UM, l, 1))
    ports = tuple(n for d in devices for n in (d.d, d.g, d.b)) + ("s",)
    return Design("opsheet", ports, tuple(devices), "tests/test_gmid_netlist.py", Path("opsheet.toml"))


def netlisted(design: Design, where: Path) -> str:
    sch = where / f"{design.name}.sch"
    sch.write_text(xschem.schematic_text(design))
    return xschem.netlist(sch, where / f"{design.name}.spice").read_text()


def device_lines(subckt: str) -> dict[str, str]:
    """Instance lines of a netlist by name, continuation lines joined."""
    joined = re.sub(r"\n\+\s*", " ", subckt)
    return {line.split()[0]: line.strip() for line in joined.splitlines() if line.startswith("X")}


def op_deck(flavour: str, subckt: str) -> str:
    sign = -1 if kit.flavour(flavour).is_p else 1
    design = sheet(flavour)
    pins = re.search(r"^\.subckt opsheet (.*)$", subckt, re.MULTILINE)
    if pins is None:
        raise SitlatchError("the netlist has no .subckt opsheet line")
    lines = [f"* {flavour} as the netlist writer writes it, one .op", ngspice.header("tt", 27), subckt, "Vs s 0 0"]
    for dev, (vgs, vds, vsb) in zip(design.devices, BIASES * 2):
        lines += [f"V{dev.g} {dev.g} 0 {sign * vgs:g}", f"V{dev.d} {dev.d} 0 {sign * vds:g}",
                  f"V{dev.b} {dev.b} 0 {-sign * vsb:g}"]
    lines += [f"xsheet {pins.group(1).strip()} opsheet", ".control", "op"]
    for dev in design.devices:
        for q in QUANTITIES:
            lines.append(f"let {q}_{dev.name.lower()} = @m.xsheet.x{dev.name.lower()}.m{dev.model}[{q}]")
    lines += ["print " + " ".join(f"{q}_{d.name.lower()}" for d in design.devices for q in QUANTITIES), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def compare(flavour: str, table: gmid.Table, measures: dict[str, float]) -> list[str]:
    """Every (device, quantity) whose table value is more than TOLERANCE off the .op's, as text."""
    misses = []
    for dev, (vgs, vds, vsb) in zip(sheet(flavour).devices, BIASES * 2):
        stored = gmid.at_vgs(table, l=dev.l, vds=vds, vsb=vsb, vgs=vgs, w=dev.w)
        for q in QUANTITIES:
            op = abs(measures[f"{q}_{dev.name.lower()}"])
            if abs(stored[q] / op - 1) > TOLERANCE:
                misses.append(f"{dev.name} L={dev.l:g} {q}: table {stored[q]:.5g}, .op {op:.5g}")
    return misses


@pytest.mark.parametrize("flavour", gmid.FLAVOURS)
def test_table_point_equals_an_op_of_the_netlisted_device(flavour: str, tmp_path: Path) -> None:
    table = gmid.load(gmid.table_path(flavour, "tt", 27), expect=gmid.header(flavour, "tt", 27, gmid.GRID))
    design = sheet(flavour)
    subckt = netlisted(design, tmp_path)
    lines = device_lines(subckt)
    for dev in design.devices:
        assert lines[f"X{dev.name}"] == kit.mos_line(dev.name, dev.d, dev.g, dev.s, dev.b, dev.flavour, dev.w, dev.l)
    res = ngspice.run(op_deck(flavour, subckt), tmp_path, name="op")
    assert compare(flavour, table, res.measures) == []


@pytest.mark.parametrize("flavour", sorted(kit.FLAVOURS))
def test_kit_symbol_carries_the_shared_geometry(flavour: str) -> None:
    sym = kit.pdk_root() / "libs.tech" / "xschem" / "sky130_fd_pr" / f"{flavour}.sym"
    text = sym.read_text().replace("\\\\\"", "\"")
    for key, value in kit.DIFFUSION + kit.STRESS:
        assert f'{key}="{value}"' in text or f"{key}={value}" in text, key


def test_a_point_just_past_the_tolerance_is_named() -> None:
    flavour = "nfet_01v8"
    table = gmid.load(gmid.table_path(flavour, "tt", 27), expect=gmid.header(flavour, "tt", 27, gmid.GRID))
    exact = {}
    for dev, (vgs, vds, vsb) in zip(sheet(flavour).devices, BIASES * 2):
        stored = gmid.at_vgs(table, l=dev.l, vds=vds, vsb=vsb, vgs=vgs, w=dev.w)
        exact.update({f"{q}_{dev.name.lower()}": stored[q] for q in QUANTITIES})
    assert compare(flavour, table, exact) == []
    within = dict(exact, gm_m00=exact["gm_m00"] * (1 + 0.99 * TOLERANCE))
    assert compare(flavour, table, within) == []
    for factor in (1 + 1.01 * TOLERANCE, 1 - 1.01 * TOLERANCE):
        past = dict(exact, gds_m11=exact["gds_m11"] * factor)
        assert [m.split(":")[0] for m in compare(flavour, table, past)] == ["M11 L=1 gds"]


def test_a_missing_op_value_fails() -> None:
    flavour = "nfet_01v8"
    table = gmid.load(gmid.table_path(flavour, "tt", 27), expect=gmid.header(flavour, "tt", 27, gmid.GRID))
    measures = ngspice.Named("measure", Path("op.log"), [("id_m00", 1e-4)], {})
    with pytest.raises(SitlatchError, match="gm_m00"):
        compare(flavour, table, measures)
