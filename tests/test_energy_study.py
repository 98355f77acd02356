from __future__ import annotations

import dataclasses
from pathlib import Path

import pytest

from sitlatch import SitlatchError, wiring
from sitlatch.design import Device, load
from sitlatch.topologies import candidates as C
from sitlatch.topologies import energy_study as E

ROOT = Path(__file__).resolve().parents[1]
DESIGN = load(ROOT / "designs" / "dtdc" / "design.toml")


def by_name(devices: tuple[Device, ...]) -> dict[str, Device]:
    return {dev.name: dev for dev in devices}


def difference(devices: tuple[Device, ...]) -> tuple[dict[str, dict[str, tuple]], set[str], set[str]]:
    """Changed fields of each device kept, the names added and the names dropped."""
    old, new = by_name(DESIGN.devices), by_name(devices)
    changed = {}
    for name in old.keys() & new.keys():
        fields = {f.name: (getattr(old[name], f.name), getattr(new[name], f.name))
                  for f in dataclasses.fields(Device) if getattr(old[name], f.name) != getattr(new[name], f.name)}
        if fields:
            changed[name] = fields
    return changed, new.keys() - old.keys(), old.keys() - new.keys()


def test_the_device_list_writes_the_committed_netlist() -> None:
    netlist = ROOT / "build" / "dtdc" / "dtdc.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing: run `make netlists` first")
    assert C.parse_subckt(E.subckt(DESIGN.devices)) == C.parse_subckt(netlist.read_text())


def test_cut_losing_g_moves_the_pmos_drains_behind_two_switches() -> None:
    devices = E.cut_losing_g(DESIGN.devices)
    changed, added, dropped = difference(devices)
    assert changed == {"M1p": {"d": ("gn", "yn")}, "M2p": {"d": ("gp", "yp")}}
    assert added == {"MS1p", "MS2p"} and not dropped
    new = by_name(devices)
    assert new["MS1p"].nets() == ("gn", "gp", "yn", "vdd")
    assert new["MS2p"].nets() == ("gp", "gn", "yp", "vdd")
    assert {new[n].flavour for n in added} == {"pfet_01v8"} and {new[n].l for n in added} == {0.25}


def test_own_reset_clock_moves_the_gn_gp_reset_gates_to_clkr() -> None:
    devices = E.own_reset_clock(DESIGN.devices)
    changed, added, dropped = difference(devices)
    assert changed == {"MR1p": {"g": ("clkb", "clkr")}, "MR2p": {"g": ("clkb", "clkr")}}
    assert added == {"MIRP", "MIRN"} and not dropped
    new = by_name(devices)
    assert new["MIRP"].nets() == ("clkr", "clk", "vdd", "vdd") and new["MIRP"].is_p
    assert new["MIRN"].nets() == ("clkr", "clk", "vss", "vss") and not new["MIRN"].is_p
    assert not any("clkr" in dev.nets() for dev in DESIGN.devices)


@pytest.mark.parametrize("scale", [0.7, 0.5, 0.35])
def test_lean_clock_shrinks_the_clocked_gates_only(scale: float) -> None:
    changed, added, dropped = difference(E.lean_clock(DESIGN.devices, scale))
    assert not added and not dropped
    assert set(changed) == set(E.CLOCKED)
    for name, fields in changed.items():
        assert set(fields) <= {"w", "nf"}, name
        old, new = fields.get("w", (None, None))
        if old is not None:
            assert new < old
            assert new == pytest.approx(max(old * scale, 0.42), abs=0.05), name


def test_lean_clock_shrinks_the_reset_inverter_of_own_reset_too() -> None:
    base = E.own_reset_clock(DESIGN.devices)
    lean = by_name(E.lean_clock(base, 0.5))
    assert lean["MIRP"].w == 0.5 and lean["MIRN"].w == 0.42
    assert lean["M1p"] == by_name(base)["M1p"]


@pytest.mark.parametrize("w, nf, scale, want_w, want_nf", [
    (1.0, 1, 0.42, 0.42, 1),   # exactly the least finger
    (1.0, 1, 0.41, 0.42, 1),   # just under it: held at the least
    (5.04, 4, 0.3, 1.515, 3),  # a finger under the least: fewer fingers, 0.505 um on the grid
    (5.04, 4, 0.34, 1.72, 4),  # 0.43 um fingers: all four kept
])
def test_a_scaled_device_keeps_its_fingers_at_the_least_width(w: float, nf: int, scale: float,
                                                              want_w: float, want_nf: int) -> None:
    dev = Device("MX", "nfet_01v8", "a", "b", "vss", "vss", w, 0.15, nf)
    got = E.scaled(dev, scale)
    assert (got.w, got.nf) == (pytest.approx(want_w), want_nf)
    assert got.w / got.nf >= 0.42 - 1e-9


def test_a_variant_of_a_device_list_without_its_device_fails() -> None:
    devices = tuple(dev for dev in DESIGN.devices if dev.name != "M2p")
    with pytest.raises(SitlatchError, match="no device M2p"):
        E.cut_losing_g(devices)


def test_every_attempt_writes_a_budget_copy_with_its_new_nets_wired() -> None:
    budget = wiring.read_budget(ROOT / "designs" / "dtdc" / "wiring_budget.csv")
    for attempt in E.attempts()[1:]:
        devices = attempt.make(DESIGN.devices)
        copy = E.budget_copy(E.subckt(devices), budget, devices, attempt.tag)
        caps = {line.split()[1]: line.split()[3] for line in copy.splitlines() if line.startswith("Cw_")}
        new = E.nets(devices) - E.nets(DESIGN.devices)
        assert caps == {**{n: f"{v:g}f" for n, v in budget.items()}, **{n: "3f" for n in new}}, attempt.tag
        devices_only = "\n".join(line for line in copy.splitlines() if not line.startswith("Cw_"))
        assert C.parse_subckt(devices_only) == C.parse_subckt(E.subckt(devices))
