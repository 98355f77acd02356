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
        kept = {n: f"{v:g}f" for n, v in budget.items() if n in E.nets(devices) | set(C.PORTS)}
        assert caps == {**kept, **{n: "3f" for n in new}}, attempt.tag
        devices_only = "\n".join(line for line in copy.splitlines() if not line.startswith("Cw_"))
        assert C.parse_subckt(devices_only) == C.parse_subckt(E.subckt(devices))


def test_cut_losing_g_with_lvt_switches_takes_the_flavour_least_length() -> None:
    devices = E.cut_losing_g(DESIGN.devices, "pfet_01v8_lvt")
    changed, added, dropped = difference(devices)
    assert changed == {"M1p": {"d": ("gn", "yn")}, "M2p": {"d": ("gp", "yp")}}
    assert added == {"MS1p", "MS2p"} and not dropped
    new = by_name(devices)
    assert new["MS1p"].nets() == ("gn", "gp", "yn", "vdd")
    assert new["MS2p"].nets() == ("gp", "gn", "yp", "vdd")
    assert {(new[n].flavour, new[n].w, new[n].l) for n in added} == {("pfet_01v8_lvt", 2.0, 0.35)}


@pytest.mark.parametrize("make, want", [
    (E.control_small, {"MC1": {"w": (1.0, 0.42)}, "MC2": {"w": (1.0, 0.42)}}),
    (E.control_lvt, {"MC1": {"flavour": ("pfet_01v8", "pfet_01v8_lvt"), "l": (0.25, 0.35)},
                     "MC2": {"flavour": ("pfet_01v8", "pfet_01v8_lvt"), "l": (0.25, 0.35)}}),
    (E.small_pair, {"M1p": {"w": (16.38, 8.19), "l": (0.7, 0.35)}, "M2p": {"w": (16.38, 8.19), "l": (0.7, 0.35)}}),
    (E.latch_soft, {"MRP1": {"w": (3.12, 2.0), "nf": (2, 1)}, "MRP2": {"w": (3.12, 2.0), "nf": (2, 1)},
                    "MRN1": {"w": (1.0, 0.42)}, "MRN2": {"w": (1.0, 0.42)}}),
])
def test_a_resized_variant_changes_only_its_pair(make, want) -> None:
    changed, added, dropped = difference(make(DESIGN.devices))
    assert changed == want and not added and not dropped


def test_the_recorded_latch_pairs_change_one_pair_each() -> None:
    tries = {attempt.tag: attempt.make for attempt in E.attempts()}
    assert difference(tries["mrp_small"](DESIGN.devices))[0] == {
        "MRP1": {"w": (3.12, 2.0), "nf": (2, 1)}, "MRP2": {"w": (3.12, 2.0), "nf": (2, 1)}}
    assert difference(tries["mrn_wide"](DESIGN.devices))[0] == {"MRN1": {"w": (1.0, 2.0)}, "MRN2": {"w": (1.0, 2.0)}}


def test_no_tail_drops_mt2_and_feeds_each_side_through_its_mrp() -> None:
    devices = E.latch_no_tail(DESIGN.devices)
    changed, added, dropped = difference(devices)
    assert dropped == {"MT2"} and not added
    assert changed == {"MRP1": {"d": ("outn", "ln"), "s": ("ltail", "vdd")},
                       "MRP2": {"d": ("outp", "lp"), "s": ("ltail", "vdd")},
                       "MLP1": {"s": ("ltail", "ln")}, "MLP2": {"s": ("ltail", "lp")}}
    new = by_name(devices)
    assert not any(dev.g in ("clkb", "clk") and dev.name.startswith("ML") for dev in devices)
    assert {dev.name for dev in devices if dev.g == "clkb"} == {"MT1p", "MR1p", "MR2p"}
    assert "ltail" not in E.nets(devices) and new["MRP1"].g == "fn" and new["MRP2"].g == "fp"


def test_no_tail_of_a_device_list_without_mt2_fails() -> None:
    devices = tuple(dev for dev in DESIGN.devices if dev.name != "MT2")
    with pytest.raises(SitlatchError, match="no device MT2"):
        E.latch_no_tail(devices)


def test_the_budget_of_a_variant_drops_the_nets_it_removes() -> None:
    budget = wiring.read_budget(ROOT / "designs" / "dtdc" / "wiring_budget.csv")
    full = E.variant_budget(budget, E.latch_no_tail(DESIGN.devices))
    assert "ltail" not in full and full["ln"] == full["lp"] == 3.0
    assert {n: v for n, v in full.items() if n not in ("ln", "lp")} == {n: v for n, v in budget.items() if n != "ltail"}


def test_the_combinations_are_their_parts_in_turn() -> None:
    tries = {attempt.tag: attempt.make for attempt in E.attempts()}
    both = tries["small_pair+no_tail"](DESIGN.devices)
    assert both == E.latch_no_tail(E.small_pair(DESIGN.devices))
    three = tries["small_pair+cut_g_lvt+no_tail"](DESIGN.devices)
    assert by_name(three)["M1p"].nets() == ("yn", "inp", "tailp", "vdd") and by_name(three)["M1p"].w == 8.19
    assert by_name(three)["MS1p"].flavour == "pfet_01v8_lvt" and "MT2" not in by_name(three)


def test_the_offset_deck_wraps_the_bench_around_the_variant(tmp_path: Path) -> None:
    bench = ROOT / "build" / "dtdc" / "benches" / "offset.spice"
    if not bench.is_file():
        pytest.fail(f"{bench} is missing: run `make benches` first")
    deck = E.offset_deck(".subckt dtdc clk inp inn outp outn vdd vss\nXMZ a b c d m\n.ends", 1.2, 7)
    lines = deck.splitlines()
    assert "tt_mm" in lines[1] and lines[3] == ".option seed=7"
    assert ".param vdd=1.8 vcm=1.2" in lines and "XMZ a b c d m" in lines
    assert sum(line.lower().startswith(".subckt dtdc") for line in lines) == 1
    assert not any(line.startswith("XMT1 ") for line in lines)


def test_an_offset_bench_without_its_subcircuit_fails(tmp_path: Path) -> None:
    garbled = tmp_path / "offset.spice"
    garbled.write_text("* title\n.param vdd=1.8 vcm=0.9\n.end\n")
    with pytest.raises(SitlatchError, match="not the offset bench"):
        E.offset_deck(".subckt dtdc a\n.ends", 0.6, 1, garbled)
    with pytest.raises(SitlatchError, match="unreadable"):
        E.offset_deck(".subckt dtdc a\n.ends", 0.6, 1, tmp_path / "none.spice")


def test_merged_rows_keep_the_attempt_order_and_refuse_a_stray_row() -> None:
    old = [{"attempt": "design", "x": "1"}, {"attempt": "cut_g", "x": "old"}]
    new = [{"attempt": "small_pair", "x": "2"}, {"attempt": "cut_g", "x": "new"}]
    assert [(r["attempt"], r["x"]) for r in E.merged(old, new)] == [
        ("design", "1"), ("cut_g", "new"), ("small_pair", "2")]
    with pytest.raises(SitlatchError, match="rows of no attempt: nothing"):
        E.merged(old, [{"attempt": "nothing"}])


def test_the_resized_attempts_keep_the_devices_and_nets() -> None:
    for path in E.RESIZED:
        devices = E.sized(DESIGN.devices, path)
        assert [(d.name, d.nets()) for d in devices] == [(d.name, d.nets()) for d in DESIGN.devices]
        assert devices != DESIGN.devices


def test_a_sizing_of_another_device_list_fails(tmp_path: Path) -> None:
    text = E.RESIZED[1].read_text()
    moved = tmp_path / "moved.toml"
    moved.write_text(text.replace('g = "inp"', 'g = "inn"', 1))
    with pytest.raises(SitlatchError, match="not the committed design's devices and nets"):
        E.sized(DESIGN.devices, moved)
    with pytest.raises(SitlatchError):
        E.sized(DESIGN.devices, tmp_path / "missing.toml")
